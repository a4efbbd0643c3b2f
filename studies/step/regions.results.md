Large input steps at tt on the schematic, written by studies/step/regions.py. SG13G2 runs with
cap_cmim_plain (standin.py). The departure is the largest difference from equation (11) with the
model's tau over three time constants, as a share of the jump.

## sky130, model tau 0.4814 s

| input step (mV) | jump J (mV) | X(0+) | region of (12) | departure (%) | fitted tau (s) | out (V) |
|---|---|---|---|---|---|---|
| +10 | -102.8 | 0.663 | exponential | 0.14 | 0.4846 | 0.557 to 0.762 |
| -10 | 102.2 | 1.5 | exponential | 0.37 | 0.4879 | 0.557 to 0.762 |
| +20 | -206.0 | 0.439 | exponential | 0.08 | 0.4837 | 0.454 to 0.862 |
| -20 | 202.1 | 2.24 | exponential | 1.03 | 0.4890 | 0.454 to 0.862 |
| +30 | -309.2 | 0.29 | exponential | 0.05 | 0.4832 | 0.351 to 0.949 |
| -30 | 289.8 | 3.19 | exponential | 4.44 | 0.4979 | 0.351 to 0.949 |
| +50 | -506.4 | 0.132 | exponential | 1.38 | 0.4831 | 0.153 to 1.014 |
| -50 | 355.0 | 4.14 | exponential | 32.42 | 0.6543 | 0.153 to 1.014 |

## sg13g2, model tau 0.5074 s

| input step (mV) | jump J (mV) | X(0+) | region of (12) | departure (%) | fitted tau (s) | out (V) |
|---|---|---|---|---|---|---|
| +10 | -97.6 | 0.677 | exponential | 0.26 | 0.5119 | 0.448 to 0.642 |
| -10 | 97.0 | 1.47 | exponential | 0.48 | 0.5158 | 0.448 to 0.642 |
| +20 | -195.1 | 0.458 | exponential | 0.26 | 0.5114 | 0.351 to 0.720 |
| -20 | 174.4 | 2.01 | exponential | 8.80 | 0.5307 | 0.351 to 0.720 |
| +30 | -292.6 | 0.31 | exponential | 0.28 | 0.5114 | 0.253 to 0.749 |
| -30 | 204.4 | 2.26 | exponential | 29.40 | 0.6304 | 0.253 to 0.749 |
| +50 | -440.1 | 0.172 | exponential | 7.74 | 0.5143 | 0.106 to 0.771 |
| -50 | 226.6 | 2.48 | exponential | 60.24 | 1.6540 | 0.106 to 0.771 |
