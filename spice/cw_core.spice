* Thyristor core
.subckt cw_core vdd vss vc0 vc1 r0 r0n r1 r1n range d0 d1

* Phase 0 thyristor
* W/L 2/0.5: 1 um2 for a trigger sigma near 4 mV, L 0.5 for pA off current at ff_hot
Xmn0 x0 vc0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 0.42/2: about 6 uA fully on, so vc0 overshoots the decision by under 0.4 V before the reset
Xmp0 vc0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 0 resets
* W/L 1/0.5: clears the low-range node of about 3.4 pF in about 15 ns at ff_hot and 26 ns at ss_cold, and L 0.5
* keeps its leakage out of the ramp
Xreset_vc0 vc0 r0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 0.42/0.5: restores x0 within about 2.5 ns of the reset edge against Mn0
Xreset_x0 x0 r0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 0 output inverter
* W/L 0.42/0.15: light load on x0 and a low threshold, so d0 rises late in the regeneration
Xinv_n0 d0 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 0.42/1: weak pull-up limits the shunt while x0 falls, and L 1 holds off vdd in power-down
Xinv_p0 d0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 0 capacitor array
* Three units of 93.8 fF: with the devices, the drawn wiring (about 27 fF) and 10 fF outside, about 340 fF on vc0
Xfixed0_1 vc0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xfixed0_2 vc0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xfixed0_3 vc0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
* W/L 4/0.15: below 15 kohm for vc0 up to 0.8 V at ss, 1.6 V, 0 C (range high selects the low range)
Xswitch0 vc0 range plate0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Range units: 31 of 93.8 fF (2.91 pF), the count set from extracted corner runs so that the ratio's extremes
* sit geometrically centred in 6.8 to 9.2; one unit moves the ratio by about 3%
Xrange0_01 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_02 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_03 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_04 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_05 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_06 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_07 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_08 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_09 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_10 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_11 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_12 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_13 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_14 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_15 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_16 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_17 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_18 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_19 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_20 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_21 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_22 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_23 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_24 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_25 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_26 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_27 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_28 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_29 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_30 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange0_31 plate0 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

* Phase 1 thyristor
* W/L 2/0.5: matched to Mn0
Xmn1 x1 vc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 0.42/2: matched to Mp0
Xmp1 vc1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 1 resets
* W/L 1/0.5: as the vc0 reset
Xreset_vc1 vc1 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 0.42/0.5: as the x0 reset
Xreset_x1 x1 r1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 1 output inverter
* W/L 0.42/0.15: as the d0 inverter
Xinv_n1 d1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W/L 0.42/1: as the d0 inverter
Xinv_p1 d1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 1 capacitor array
* Three units of 93.8 fF: matched to the vc0 array
Xfixed1_1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xfixed1_2 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xfixed1_3 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
* W/L 4/0.15: as the phase 0 switch
Xswitch1 vc1 range plate1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Range units: 31 of 93.8 fF, matched to phase 0
Xrange1_01 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_02 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_03 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_04 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_05 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_06 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_07 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_08 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_09 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_10 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_11 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_12 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_13 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_14 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_15 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_16 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_17 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_18 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_19 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_20 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_21 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_22 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_23 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_24 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_25 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_26 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_27 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_28 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_29 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_30 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
Xrange1_31 plate1 vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

.ends cw_core
