* The nominal trim code, 26 (trim1, trim3 and trim4 high), the untrimmed macro; each input through 10 kohm, as
* the other inputs, and tied to the vdd net so that it follows a supply ramp
rtrim0 0 trim0 10k
rtrim1 vdd trim1 10k
rtrim2 0 trim2 10k
rtrim3 vdd trim3 10k
rtrim4 vdd trim4 10k
rtrim5 0 trim5 10k
