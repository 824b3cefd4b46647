# cedwake

cedwake is a nanowatt wake-up clock for the always-on domain of an Ethernet PHY in low-power idle. It is a
relaxation oscillator on SKY130 in which two CMOS-thyristor decision elements take the place of comparators. A
threshold-referenced current charges one of two capacitors while the other is held at ground, and when the charging
node reaches the NMOS threshold, that phase's thyristor fires and a transistor RS latch hands the current to the
other phase. The clock has two ranges, 140 kHz and 17.5 kHz, draws under 1 uW from 1.6 to 2.0 V over 0 to 70 C,
and settles within 200 us of enable. Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8,
pfet_01v8, cap_mim_m3_1 and res_high_po.

```
 en ───┬──────────────────┬───────────────────────┐
       │                  │                       │
 ┌─────┼── cedwake (analog macro, vdd and vss) ───┼─────────────────────────────┐
 │  cw_iref ─pb,pc─► cw_mirror ─vc0,vc1─► cw_core ◄─────────────── range ◄──────┼── range
 │  Vgs/R source     1:1 cascode copy     thyristors T0 and T1, resets,         │
 │  start-up branch  steering switches    C0 and C1 with range capacitors       │
 │                         ▲ s0n,s1n         │ d0,d1        ▲ r0,r0n,r1,r1n     │
 │                         └──────────── cw_ctl ────────────┘                   │
 │                        NOR latch, phase drivers, output buffer ──────────────┼── osc
 └──────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from the schematic (the four cells as SPICE netlists with junction areas and estimated
wire loads), simulated by `signoff run signoff/cedwake.toml`, with the bench and corner named in each row. No
figure comes from the model or from an extracted layout yet.

| figure | run | source | tt (1.8 V, 25 C) | ss_cold (1.6 V, 0 C) | ff_hot (2.0 V, 70 C) | limit | status |
|---|---|---|---|---|---|---|---|
| start-up to within 5% of settled | startup | schematic | 7.9 us | 9.3 us | 13.1 us | 200 us | met |
| clean cycles after start-up | startup | schematic | 54 | 44 | 67 | at least 16 | met |
| osc edges before settling | startup | schematic | 0 | 0 | 1 | | |
| settled frequency, high range | startup | schematic | 141.2 kHz | 114.7 kHz | 177.9 kHz | 70 to 280 kHz | met |
| frequency, high range | freq | schematic | 141.2 kHz | 114.7 kHz | 177.9 kHz | 110 to 180 kHz (stretch) | met |
| frequency, low range | freq | schematic | 17.90 kHz | 13.96 kHz | 25.10 kHz | | |
| range ratio | freq | schematic | 7.89 | 8.22 | 7.09 | 6.8 to 9.2 | met |
| supply power, high range | power | schematic | 0.343 uW | | | 1.0 uW at tt | met |
| power-down current | powerdown | schematic | 0.10 nA | 0.08 nA | 0.20 nA | 5 nA | met |
| drift 0 to 70 C, high range | drift | schematic | 2.99% | | | 12% at tt | met |
| drift 0 to 70 C, low range | drift | schematic | 9.18% | | | 12% at tt | met |
| supply 1.6 to 2.0 V, high range | supply | schematic | 0.64% | | | 3% at tt | met |
| supply 1.6 to 2.0 V, low range | supply | schematic | 1.21% | | | 3% at tt | met |
| mismatch sigma/mean, high range (30 samples) | mc | schematic | 2.37% (mean 141.7 kHz) | | | 5% at tt | met |
| reference start-up | refstart | schematic | 12.0 us | 13.4 us | 19.6 us | 100 us | met |
| clean cycles after a 1 ms supply ramp with en high | powerup | schematic | 41 | 34 | 52 | at least 16 | met |

The supply current of the power bench at tt (schematic) splits as follows: cw_iref 86 nA, cw_mirror 40 nA, cw_core 14 nA and
cw_ctl 50 nA. The refstart bench also prints the saturation margin (Vds less Vdsat) of M2 and of the mirror
devices. At ss_cold (schematic) these are 231 mV for M2 and 113 mV for the mirror devices.

Not built yet: the real-number model, the qualifier with its flow, the drawn and extracted core, the datasheet
and the crossing runs. `signoff/pending` lists each of them with what it must bring, and every row that they
judge stands open there.

## Getting started

The machine must have `signoff`, ngspice and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off
tool and a tool the project needs. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

To run the whole circuit at typical and print its figures (start-up, both ranges and power):

```
make
```

To install the test tools and run the tests (the measurement tests, then `signoff run` on each configuration in
`signoff/`, then the pending list):

```
make test
```

While you design, `make bench BENCH=freq CORNER=ss_cold` runs one bench at one corner.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one cell a file (`cw_iref`, `cw_mirror`, `cw_core`, `cw_ctl`) and the top level `cedwake.spice` with the wire loads between cells |
| `benches/` | plain ngspice testbenches, one a bench of the sign-off configuration |
| `scripts/measure.py` | periods, frequency, settling, clean cycles, supply current and reference start-up from wrdata waveforms |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement script, their input cases and the planted faults |
| `doc/` | the design review table and the design notes |

## Testbenches

Every bench drives en and range through 10 kohm with 10 ns edges and loads osc with 20 fF. The measurement script
reads the waveforms that the bench writes and prints `name = number`.

| bench | what it runs | figures |
|---|---|---|
| startup | whole circuit from en, high range, 400 us | t_settle_us, clean_cycles, f_khz, settle_edges |
| powerup | supply ramped over 1 ms with en tied high and every node from 0 V, then 300 us | the same, timed from the end of the ramp |
| power | whole circuit, supply split by block, mean over the last ten periods | p_uw and each block's current |
| powerdown | whole circuit running, then en low, mean of the supply current from 60 to 100 us later | i_na |
| freq | high range to 150 us, then low range | f_high_khz, f_low_khz, ratio |
| drift | freq at 0, 14, 25, 42, 56 and 70 C | high_pct, low_pct |
| supply | freq at 1.6, 1.7, 1.8, 1.9 and 2.0 V | high_pct, low_pct |
| mc | high range, one mismatch sample a run | f_high_khz |
| refstart | cw_iref and cw_mirror from en, and from a 1 ms supply ramp with en tied high | t_us and saturation margins |

The settling time runs from the 50% crossing of en to the start of the first period after which every period lies
within 5% of the settled period, which is the mean of the last five. A period counts only between rail-to-rail
rising edges, and the script gives no value unless osc still has such an edge within two periods of the end of the
run. The supply current is the delivered current and gives no value if its mean is negative. The ramp case of
refstart is timed from the moment vdd reaches its final value and is clipped at zero.
