# Model test inputs

Short files in the formats that ngspice and the netlisters write, typed for the model's tests. None of them comes from a run.

| File | Holds |
|---|---|
| show.log | two device tables as `show DEVICE : gm id vth` prints them, each after its `echo device_row` line |
| det_pair_extracted.spice | det_pair as a merged extraction names its devices, drain and source swapped on some |
| fbnet_short.spice | a feedback network with Rin of two units and Rf of five, and a second string that meets it at inn |
| fbnet_limiter.spice | both halves with short strings, a limiter on a tap pair and inn, and a fall sink with a resistor of another length |
