Power-up on the schematic, written by studies/startup/startup.py; SG13G2 runs with
cap_cmim_plain (studies/step/standin.py). Settled: the time after which out stays within
5 mV of its equilibrium. Every run is kept up to where fg passes 2 V: once
out is latched low the written tunnelling term, which rises with V(fg), runs fg away. Latched low:
not settled, and out below 50 mV over the last 2 s kept. Each corner's equilibrium comes
from the step deck's operating point, in a power-down run that caps the tunnelling exponent 2 V
above Vfg0 (see the script).

# Offset of fg and a late bias

At tt, ss_cold and ff_hot with the bias at 200 nA (bias_scale 1 at every corner). The cell is
powered up with fg at its unpowered voltage with the equilibrium charge plus the offset given.
The supply ramps at 1 ms over 0.1 ms, the bias after the delay over the ramp given.
Settled times are from the start of the run.
Each run follows 20 s after the bias arrives, with the largest time step given. The offsets
and delays between the grid's steps are
halvings (3 each) of the gap between the last recovery and the first miss.

## sky130 tt: out at equilibrium 0.6601 V, fg 0.0374 V powered and -0.0033 V unpowered

| fg offset (V) | bias delay (s) | bias ramp, largest step | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|
| -0.3000 | 0 | 0.1 s, 5 ms | recovered, settled at 9.743 s | 0.6601 | 0.037 | 20.001 |
| -0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 6.329 s | 0.6601 | 0.037 | 20.001 |
| -0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 3.233 s | 0.6601 | 0.037 | 20.001 |
| +0.0000 | 0 | 0.1 s, 5 ms | recovered, settled at 1.893 s | 0.6601 | 0.037 | 20.001 |
| +0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 2.257 s | 0.6601 | 0.037 | 20.001 |
| +0.1500 | 0 | 0.1 s, 5 ms | recovered, settled at 2.793 s | 0.6601 | 0.037 | 20.001 |
| +0.1750 | 0 | 0.1 s, 5 ms | recovered, settled at 3.518 s | 0.6601 | 0.037 | 20.001 |
| +0.1875 | 0 | 0.1 s, 5 ms | recovered, settled at 4.458 s | 0.6601 | 0.037 | 20.001 |
| +0.2000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 18.608 s | 0.0000 | 1.998 | 18.608 |
| +0.3000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 13.784 s; the solver stopped at 17.105 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 13.784 |
| +0.0000 | 0.5 | 0.1 s, 5 ms | recovered, settled at 2.449 s | 0.6601 | 0.037 | 20.501 |
| +0.0000 | 1 | 0.1 s, 1 ms | recovered, settled at 3.010 s | 0.6601 | 0.037 | 21.001 |
| +0.0000 | 2 | 0.1 s, 5 ms | recovered, settled at 4.198 s | 0.6601 | 0.037 | 22.001 |
| +0.0000 | 3 | 0.1 s, 5 ms | recovered, settled at 5.619 s | 0.6601 | 0.037 | 23.001 |
| +0.0000 | 4 | 0.1 s, 5 ms | recovered, settled at 8.723 s | 0.6601 | 0.037 | 24.001 |
| +0.0000 | 4.125 | 0.1 s, 5 ms | recovered, settled at 11.817 s | 0.6601 | 0.037 | 24.126 |
| +0.0000 | 4.25 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 22.264 s | 0.0000 | 2.000 | 22.264 |
| +0.0000 | 4.5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 21.044 s; the solver stopped at 24.363 s of 24.501 s (timestep too small) | 0.0000 | 2.000 | 21.044 |
| +0.0000 | 5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 20.284 s; the solver stopped at 23.607 s of 25.001 s (timestep too small) | 0.0000 | 1.999 | 20.284 |

## sky130 ss_cold: out at equilibrium 0.7805 V, fg 0.0349 V powered and -0.0231 V unpowered

| fg offset (V) | bias delay (s) | bias ramp, largest step | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|
| -0.3000 | 0 | 0.1 s, 5 ms | recovered, settled at 9.883 s | 0.7805 | 0.035 | 20.001 |
| -0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 6.446 s | 0.7805 | 0.035 | 20.001 |
| -0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 3.349 s | 0.7805 | 0.035 | 20.001 |
| +0.0000 | 0 | 0.1 s, 5 ms | recovered, settled at 1.883 s | 0.7805 | 0.035 | 20.001 |
| +0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 2.108 s | 0.7805 | 0.035 | 20.001 |
| +0.1500 | 0 | 0.1 s, 5 ms | recovered, settled at 2.514 s | 0.7805 | 0.035 | 20.001 |
| +0.1750 | 0 | 0.1 s, 5 ms | recovered, settled at 3.188 s | 0.7805 | 0.035 | 20.001 |
| +0.1875 | 0 | 0.1 s, 5 ms | recovered, settled at 4.489 s | 0.7805 | 0.035 | 20.001 |
| +0.2000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.194 s | 0.0000 | 1.999 | 17.194 |
| +0.3000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 13.879 s; the solver stopped at 17.200 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 13.879 |
| +0.0000 | 0.5 | 0.1 s, 5 ms | recovered, settled at 2.429 s | 0.7805 | 0.035 | 20.501 |
| +0.0000 | 1 | 0.1 s, 5 ms | recovered, settled at 2.963 s | 0.7805 | 0.035 | 21.001 |
| +0.0000 | 2 | 0.1 s, 1 ms | recovered, settled at 4.064 s | 0.7805 | 0.035 | 22.001 |
| +0.0000 | 3 | 0.1 s, 5 ms | recovered, settled at 5.329 s | 0.7805 | 0.035 | 23.001 |
| +0.0000 | 4 | 0.1 s, 1 ms | recovered, settled at 7.833 s | 0.7805 | 0.035 | 24.001 |
| +0.0000 | 4.125 | 0.1 s, 1 ms | recovered, settled at 9.659 s | 0.7805 | 0.035 | 24.126 |
| +0.0000 | 4.25 | 0.1 s, 1 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 21.991 s | 0.0000 | 2.000 | 21.991 |
| +0.0000 | 4.5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 20.974 s; the solver stopped at 24.295 s of 24.501 s (timestep too small) | 0.0000 | 1.999 | 20.974 |
| +0.0000 | 5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 20.404 s; the solver stopped at 23.723 s of 25.001 s (timestep too small) | 0.0000 | 2.000 | 20.404 |

## sky130 ff_hot: out at equilibrium 0.4858 V, fg 0.0398 V powered and -0.0009 V unpowered

| fg offset (V) | bias delay (s) | bias ramp, largest step | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|
| -0.3000 | 0 | 0.1 s, 5 ms | recovered, settled at 10.482 s | 0.4858 | 0.040 | 20.001 |
| -0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 6.979 s | 0.4858 | 0.040 | 20.001 |
| -0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 3.824 s | 0.4858 | 0.040 | 20.001 |
| +0.0000 | 0 | 0.1 s, 5 ms | recovered, settled at 1.794 s | 0.4858 | 0.040 | 20.001 |
| +0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 2.547 s | 0.4858 | 0.040 | 20.001 |
| +0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 8.258 s | 0.4858 | 0.040 | 20.001 |
| +0.2125 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 18.400 s | 0.0000 | 2.000 | 18.400 |
| +0.2250 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.058 s | 0.0000 | 1.999 | 17.058 |
| +0.2500 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.698 s; the solver stopped at 19.018 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 15.698 |
| +0.3000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 14.168 s; the solver stopped at 17.488 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 14.168 |
| +0.0000 | 0.5 | 0.1 s, 5 ms | recovered, settled at 2.449 s | 0.4858 | 0.040 | 20.501 |
| +0.0000 | 1 | 0.1 s, 5 ms | recovered, settled at 3.094 s | 0.4858 | 0.040 | 21.001 |
| +0.0000 | 2 | 0.1 s, 5 ms | recovered, settled at 4.458 s | 0.4858 | 0.040 | 22.001 |
| +0.0000 | 3 | 0.1 s, 5 ms | recovered, settled at 6.133 s | 0.4858 | 0.040 | 23.001 |
| +0.0000 | 4 | 0.1 s, 5 ms | recovered, settled at 9.595 s | 0.4858 | 0.040 | 24.001 |
| +0.0000 | 4.125 | 0.1 s, 5 ms | recovered, settled at 11.149 s | 0.4858 | 0.040 | 24.126 |
| +0.0000 | 4.25 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept) | 0.0000 | 1.756 | 24.251 |
| +0.0000 | 4.5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 22.233 s | 0.0000 | 2.000 | 22.233 |
| +0.0000 | 5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 20.924 s; the solver stopped at 24.246 s of 25.001 s (timestep too small) | 0.0000 | 1.999 | 20.924 |

## sg13g2 tt: out at equilibrium 0.5457 V, fg 0.1898 V powered and 0.1057 V unpowered

| fg offset (V) | bias delay (s) | bias ramp, largest step | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|
| -0.3000 | 0 | 0.1 s, 5 ms | recovered, settled at 14.257 s | 0.5457 | 0.190 | 20.001 |
| -0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 9.423 s | 0.5457 | 0.190 | 20.001 |
| -0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 5.234 s | 0.5457 | 0.190 | 20.001 |
| +0.0000 | 0 | 0.1 s, 5 ms | recovered, settled at 0.380 s | 0.5457 | 0.190 | 20.001 |
| +0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 2.276 s | 0.5457 | 0.190 | 20.001 |
| +0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 5.413 s | 0.5457 | 0.190 | 20.001 |
| +0.2125 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.874 s | 0.0000 | 2.000 | 17.874 |
| +0.2250 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.891 s | 0.0000 | 2.000 | 16.891 |
| +0.2500 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.883 s; the solver stopped at 19.951 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 15.883 |
| +0.3000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 14.668 s; the solver stopped at 18.738 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 14.668 |
| +0.0000 | 0.5 | 0.1 s, 5 ms | recovered, settled at 2.275 s | 0.5457 | 0.190 | 20.501 |
| +0.0000 | 1 | 0.1 s, 5 ms | recovered, settled at 2.987 s | 0.5457 | 0.190 | 21.001 |
| +0.0000 | 2 | 0.1 s, 5 ms | recovered, settled at 4.217 s | 0.5457 | 0.190 | 22.001 |
| +0.0000 | 3 | 0.1 s, 5 ms | recovered, settled at 5.574 s | 0.5457 | 0.190 | 23.001 |
| +0.0000 | 4 | 0.1 s, 5 ms | recovered, settled at 7.809 s | 0.5457 | 0.190 | 24.001 |
| +0.0000 | 4.25 | 0.1 s, 5 ms | recovered, settled at 10.028 s | 0.5457 | 0.190 | 24.251 |
| +0.0000 | 4.375 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 23.088 s | 0.0000 | 2.000 | 23.088 |
| +0.0000 | 4.5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 22.201 s | 0.0000 | 1.999 | 22.201 |
| +0.0000 | 5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 21.194 s | 0.0000 | 1.999 | 21.194 |

## sg13g2 ss_cold: out at equilibrium 0.6577 V, fg 0.1621 V powered and 0.0723 V unpowered

| fg offset (V) | bias delay (s) | bias ramp, largest step | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|
| -0.3000 | 0 | 0.1 s, 5 ms | recovered, settled at 14.204 s | 0.6577 | 0.162 | 20.001 |
| -0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 9.229 s | 0.6577 | 0.162 | 20.001 |
| -0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 4.930 s | 0.6577 | 0.162 | 20.001 |
| +0.0000 | 0 | 0.1 s, 5 ms | recovered, settled at 1.459 s | 0.6577 | 0.162 | 20.001 |
| +0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 2.236 s | 0.6577 | 0.162 | 20.001 |
| +0.1500 | 0 | 0.1 s, 5 ms | recovered, settled at 2.645 s | 0.6577 | 0.162 | 20.001 |
| +0.1750 | 0 | 0.1 s, 5 ms | recovered, settled at 3.404 s | 0.6577 | 0.162 | 20.001 |
| +0.1875 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept) | 0.0000 | 1.958 | 20.001 |
| +0.2000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.788 s | 0.0000 | 1.999 | 17.788 |
| +0.3000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 14.993 s; the solver stopped at 19.038 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 14.993 |
| +0.0000 | 0.5 | 0.1 s, 1 ms | recovered, settled at 2.400 s | 0.6577 | 0.162 | 20.501 |
| +0.0000 | 1 | 0.1 s, 1 ms | recovered, settled at 3.038 s | 0.6577 | 0.162 | 21.001 |
| +0.0000 | 2 | 0.1 s, 5 ms | recovered, settled at 4.186 s | 0.6577 | 0.162 | 22.001 |
| +0.0000 | 3 | 0.1 s, 1 ms | recovered, settled at 5.447 s | 0.6577 | 0.162 | 23.001 |
| +0.0000 | 4 | 0.1 s, 1 ms | recovered, settled at 8.123 s | 0.6577 | 0.162 | 24.001 |
| +0.0000 | 4.125 | 0.1 s, 1 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 23.718 s | 0.0000 | 2.000 | 23.718 |
| +0.0000 | 4.25 | 0.1 s, 1 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 22.515 s | 0.0000 | 2.000 | 22.515 |
| +0.0000 | 4.5 | 0.1 s, 1 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 21.869 s | 0.0000 | 2.000 | 21.869 |
| +0.0000 | 5 | 0.1 s, 1 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 21.453 s | 0.0000 | 2.000 | 21.453 |

## sg13g2 ff_hot: out at equilibrium 0.3783 V, fg 0.2151 V powered and 0.1457 V unpowered

| fg offset (V) | bias delay (s) | bias ramp, largest step | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|
| -0.3000 | 0 | 0.1 s, 5 ms | recovered, settled at 14.472 s | 0.3783 | 0.215 | 20.001 |
| -0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 9.740 s | 0.3783 | 0.215 | 20.001 |
| -0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 5.621 s | 0.3783 | 0.215 | 20.001 |
| +0.0000 | 0 | 0.1 s, 5 ms | recovered, settled at 1.708 s | 0.3783 | 0.215 | 20.001 |
| +0.1000 | 0 | 0.1 s, 5 ms | recovered, settled at 2.736 s | 0.3783 | 0.215 | 20.001 |
| +0.2000 | 0 | 0.1 s, 5 ms | recovered, settled at 6.723 s | 0.3783 | 0.215 | 20.001 |
| +0.2125 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 19.409 s | 0.0000 | 2.000 | 19.409 |
| +0.2250 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.487 s | 0.0000 | 1.999 | 17.487 |
| +0.2500 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.989 s | 0.0000 | 1.999 | 15.989 |
| +0.3000 | 0 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 14.467 s; the solver stopped at 18.556 s of 20.001 s (timestep too small) | 0.0000 | 2.000 | 14.467 |
| +0.0000 | 0.5 | 0.1 s, 5 ms | recovered, settled at 2.064 s | 0.3783 | 0.215 | 20.501 |
| +0.0000 | 1 | 0.1 s, 5 ms | recovered, settled at 3.017 s | 0.3783 | 0.215 | 21.001 |
| +0.0000 | 2 | 0.1 s, 5 ms | recovered, settled at 4.572 s | 0.3783 | 0.215 | 22.001 |
| +0.0000 | 3 | 0.1 s, 5 ms | recovered, settled at 6.301 s | 0.3783 | 0.215 | 23.001 |
| +0.0000 | 4 | 0.1 s, 5 ms | recovered, settled at 9.126 s | 0.3783 | 0.215 | 24.001 |
| +0.0000 | 4.25 | 0.1 s, 5 ms | recovered, settled at 11.032 s | 0.3783 | 0.215 | 24.251 |
| +0.0000 | 4.375 | 0.1 s, 5 ms | recovered, settled at 20.893 s | 0.3783 | 0.215 | 24.376 |
| +0.0000 | 4.5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 23.585 s | 0.0000 | 2.000 | 23.585 |
| +0.0000 | 5 | 0.1 s, 5 ms | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 21.393 s | 0.0000 | 2.000 | 21.393 |

# Equilibrium at each corner's bias

Every locked corner with its own bias_scale, the reference of the two parts below.

| kit | corner | bias_scale | out (V) | fg powered (V) |
|---|---|---|---|---|
| sky130 | tt | 1 | 0.6601 | 0.0374 |
| sky130 | ss_cold | 0.8 | 0.7193 | 0.0347 |
| sky130 | ff_hot | 1.2 | 0.5409 | 0.0400 |
| sky130 | sf_cold | 0.8 | 0.7469 | 0.0334 |
| sky130 | fs_hot | 1.2 | 0.5131 | 0.0411 |
| sg13g2 | tt | 1 | 0.5457 | 0.1898 |
| sg13g2 | ss_cold | 0.8 | 0.5923 | 0.1524 |
| sg13g2 | ff_hot | 1.2 | 0.4387 | 0.2285 |
| sg13g2 | sf_cold | 0.8 | 0.5135 | 0.1479 |
| sg13g2 | fs_hot | 1.2 | 0.5173 | 0.2410 |

# Neutral fg at the first power-up

Every node starts at 0 V, fg included, so fg holds no charge. At 1 ms the supply, the bias and the
DC level of in ramp up together over the time given. Settled times are from the start of the run,
and each run follows 20 s after the ramp ends.

## sky130

| corner | in (V) | ramp | largest step, reltol | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.001 ms | 5 ms, 0.001 | recovered, settled at 1.860 s | 0.6599 | 0.037 | 20.001 |
| tt | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 1.848 s | 0.6601 | 0.037 | 20.011 |
| tt | 0.9 | 0.001 ms | 5 ms, 0.001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.136 s; the solver stopped at 19.793 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 7.136 |
| tt | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.141 s; the solver stopped at 10.457 s of 20.011 s (timestep too small) | 0.0000 | 2.000 | 7.141 |
| ss_cold | 0 | 0.001 ms | 5 ms, 0.001 | recovered, settled at 1.906 s | 0.7188 | 0.035 | 20.001 |
| ss_cold | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 1.867 s | 0.7193 | 0.035 | 20.011 |
| ss_cold | 0.9 | 0.001 ms | 5 ms, 0.001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.099 s | 0.0000 | 1.999 | 7.099 |
| ss_cold | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.103 s; the solver stopped at 10.425 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 7.103 |
| ff_hot | 0 | 0.001 ms | 5 ms, 0.0001 | recovered, settled at 1.774 s | 0.5409 | 0.040 | 20.001 |
| ff_hot | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 1.784 s | 0.5409 | 0.040 | 20.011 |
| ff_hot | 0.9 | 0.001 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.181 s; the solver stopped at 10.498 s of 20.001 s (timestep too small) | 0.0000 | 2.000 | 7.181 |
| ff_hot | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.180 s; the solver stopped at 10.502 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 7.180 |
| sf_cold | 0 | 0.001 ms | 5 ms, 0.001 | recovered, settled at 1.858 s | 0.7470 | 0.033 | 20.001 |
| sf_cold | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 1.879 s | 0.7469 | 0.033 | 20.011 |
| sf_cold | 0.9 | 0.001 ms | 1 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.093 s; the solver stopped at 10.414 s of 20.001 s (timestep too small) | 0.0000 | 2.000 | 7.093 |
| sf_cold | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.092 s; the solver stopped at 10.414 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 7.092 |
| fs_hot | 0 | 0.001 ms | 5 ms, 0.0001 | recovered, settled at 1.740 s | 0.5131 | 0.041 | 20.001 |
| fs_hot | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 1.748 s | 0.5131 | 0.041 | 20.011 |
| fs_hot | 0.9 | 0.001 ms | 1 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.187 s; the solver stopped at 10.507 s of 20.001 s (timestep too small) | 0.0000 | 2.000 | 7.187 |
| fs_hot | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 7.187 s; the solver stopped at 10.507 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 7.187 |

## sg13g2

| corner | in (V) | ramp | largest step, reltol | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.001 ms | 5 ms, 0.0001 | recovered, settled at 5.471 s | 0.5457 | 0.190 | 20.001 |
| tt | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 5.466 s | 0.5457 | 0.190 | 20.011 |
| tt | 0.9 | 0.001 ms | 5 ms, 1e-05 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 8.653 s; the solver stopped at 12.722 s of 20.001 s (timestep too small) | 0.0000 | 2.000 | 8.653 |
| tt | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 8.653 s; the solver stopped at 12.719 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 8.653 |
| ss_cold | 0 | 0.001 ms | 5 ms, 1e-05 | recovered, settled at 3.574 s | 0.5923 | 0.152 | 20.001 |
| ss_cold | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 3.576 s | 0.5923 | 0.152 | 20.011 |
| ss_cold | 0.9 | 0.001 ms | 5 ms, 1e-05 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 8.554 s; the solver stopped at 12.600 s of 20.001 s (timestep too small) | 0.0000 | 2.000 | 8.554 |
| ss_cold | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 8.555 s; the solver stopped at 12.602 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 8.555 |
| ff_hot | 0 | 0.001 ms | 5 ms, 0.0001 | recovered, settled at 8.478 s | 0.4387 | 0.228 | 20.001 |
| ff_hot | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 8.471 s | 0.4387 | 0.228 | 20.011 |
| ff_hot | 0.9 | 0.001 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 8.814 s; the solver stopped at 12.908 s of 20.001 s (timestep too small) | 0.0000 | 1.999 | 8.814 |
| ff_hot | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 8.819 s; the solver stopped at 12.912 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 8.819 |
| sf_cold | 0 | 0.001 ms | 5 ms, 1e-05 | recovered, settled at 3.809 s | 0.5135 | 0.148 | 20.001 |
| sf_cold | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 3.805 s | 0.5135 | 0.148 | 20.011 |
| sf_cold | 0.9 | 0.001 ms | - | failed with every setting, the last 0.005 s step, reltol 0.001: ngspice failed in /work/main/build/studies/startup/sg13g2/sf_cold/neutral_in0.9_ramp1e-06: Error: incomplete or empty ne | - | - | - |
| sf_cold | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 8.649 s; the solver stopped at 12.730 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 8.649 |
| fs_hot | 0 | 0.001 ms | 5 ms, 1e-05 | recovered, settled at 8.380 s | 0.5173 | 0.241 | 20.001 |
| fs_hot | 0 | 10 ms | 5 ms, 0.0001 | recovered, settled at 8.378 s | 0.5173 | 0.241 | 20.011 |
| fs_hot | 0.9 | 0.001 ms | - | failed with every setting, the last 0.005 s step, reltol 0.001: ngspice failed in /work/main/build/studies/startup/sg13g2/fs_hot/neutral_in0.9_ramp1e-06: Error: incomplete or empty net | - | - | - |
| fs_hot | 0.9 | 10 ms | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 8.707 s; the solver stopped at 12.768 s of 20.011 s (timestep too small) | 0.0000 | 1.999 | 8.707 |

# Lasting steps of the DC level of in

From the equilibrium, fg released over the first 1 ms, in steps at 0.5 s by the size given
with a 1 us edge and stays there. Each run follows 25 s after the step. Times are
from the step. The rises between the grid's steps are halvings (3) of the gap between the
last recovery and the first miss, and the least of the corners' largest recoveries is run at
every corner.

## sky130

| corner | step of in (V) | largest step, reltol | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|
| tt | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.831 s | 0.6601 | 0.037 | 25.000 |
| tt | +0.1000 | 5 ms, 0.0001 | recovered, settled at 1.953 s | 0.6601 | 0.037 | 25.000 |
| tt | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.126 s | 0.6601 | 0.037 | 25.000 |
| tt | +0.2000 | 5 ms, 0.0001 | recovered, settled at 2.454 s | 0.6601 | 0.037 | 25.000 |
| tt | +0.2437 | 5 ms, 0.0001 | recovered, settled at 3.179 s | 0.6601 | 0.037 | 25.000 |
| tt | +0.2500 | 5 ms, 0.0001 | recovered, settled at 3.387 s | 0.6601 | 0.037 | 25.000 |
| tt | +0.2750 | 5 ms, 0.0001 | recovered, settled at 6.285 s | 0.6601 | 0.037 | 25.000 |
| tt | +0.2812 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 18.549 s | 0.0000 | 1.999 | 18.549 |
| tt | +0.2875 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.448 s | 0.0000 | 1.999 | 17.448 |
| tt | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.442 s | 0.0000 | 1.999 | 16.442 |
| tt | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 13.710 s | 0.0000 | 2.000 | 13.710 |
| tt | -0.5000 | 5 ms, 0.0001 | recovered, settled at 17.416 s | 0.6601 | 0.037 | 25.000 |
| ss_cold | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.830 s | 0.7193 | 0.035 | 25.000 |
| ss_cold | +0.1000 | 5 ms, 0.0001 | recovered, settled at 1.923 s | 0.7193 | 0.035 | 25.000 |
| ss_cold | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.072 s | 0.7193 | 0.035 | 25.000 |
| ss_cold | +0.2000 | 5 ms, 0.0001 | recovered, settled at 2.443 s | 0.7193 | 0.035 | 25.000 |
| ss_cold | +0.2250 | 5 ms, 0.0001 | recovered, settled at 2.945 s | 0.7193 | 0.035 | 25.000 |
| ss_cold | +0.2375 | 5 ms, 0.0001 | recovered, settled at 3.541 s | 0.7193 | 0.035 | 25.000 |
| ss_cold | +0.2437 | 5 ms, 0.0001 | recovered, settled at 4.209 s | 0.7193 | 0.035 | 25.000 |
| ss_cold | +0.2500 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 20.049 s | 0.0000 | 1.999 | 20.049 |
| ss_cold | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.625 s | 0.0000 | 1.999 | 15.625 |
| ss_cold | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 13.700 s | 0.0000 | 1.999 | 13.700 |
| ss_cold | -0.5000 | 5 ms, 0.0001 | recovered, settled at 16.455 s | 0.7193 | 0.035 | 25.000 |
| ff_hot | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.862 s | 0.5409 | 0.040 | 25.000 |
| ff_hot | +0.1000 | 5 ms, 0.0001 | recovered, settled at 2.082 s | 0.5409 | 0.040 | 25.000 |
| ff_hot | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.368 s | 0.5409 | 0.040 | 25.000 |
| ff_hot | +0.2000 | 5 ms, 0.0001 | recovered, settled at 2.843 s | 0.5409 | 0.040 | 25.000 |
| ff_hot | +0.2437 | 5 ms, 0.0001 | recovered, settled at 3.698 s | 0.5409 | 0.040 | 25.000 |
| ff_hot | +0.2500 | 5 ms, 0.0001 | recovered, settled at 3.906 s | 0.5409 | 0.040 | 25.000 |
| ff_hot | +0.2750 | 5 ms, 0.0001 | recovered, settled at 5.528 s | 0.5409 | 0.040 | 25.000 |
| ff_hot | +0.2812 | 5 ms, 0.0001 | recovered, settled at 6.669 s | 0.5409 | 0.040 | 25.000 |
| ff_hot | +0.2875 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 22.105 s | 0.0000 | 1.999 | 22.105 |
| ff_hot | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.702 s | 0.0000 | 1.999 | 17.702 |
| ff_hot | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 13.750 s | 0.0000 | 1.999 | 13.750 |
| ff_hot | -0.5000 | 5 ms, 0.0001 | recovered, settled at 18.603 s | 0.5409 | 0.040 | 25.000 |
| sf_cold | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.833 s | 0.7469 | 0.033 | 25.000 |
| sf_cold | +0.1000 | 5 ms, 0.0001 | recovered, settled at 1.918 s | 0.7469 | 0.033 | 25.000 |
| sf_cold | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.043 s | 0.7469 | 0.033 | 25.000 |
| sf_cold | +0.2000 | 5 ms, 0.0001 | recovered, settled at 2.344 s | 0.7469 | 0.033 | 25.000 |
| sf_cold | +0.2437 | 5 ms, 0.0001 | recovered, settled at 3.360 s | 0.7469 | 0.033 | 25.000 |
| sf_cold | +0.2500 | 5 ms, 0.0001 | recovered, settled at 3.849 s | 0.7469 | 0.033 | 25.000 |
| sf_cold | +0.2562 | 5 ms, 0.0001 | recovered, settled at 5.162 s | 0.7469 | 0.033 | 25.000 |
| sf_cold | +0.2625 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 18.216 s | 0.0000 | 2.000 | 18.216 |
| sf_cold | +0.2750 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.847 s | 0.0000 | 1.999 | 16.847 |
| sf_cold | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.800 s | 0.0000 | 1.999 | 15.800 |
| sf_cold | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 13.770 s | 0.0000 | 1.999 | 13.770 |
| sf_cold | -0.5000 | 5 ms, 0.0001 | recovered, settled at 16.481 s | 0.7469 | 0.033 | 25.000 |
| fs_hot | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.868 s | 0.5131 | 0.041 | 25.000 |
| fs_hot | +0.1000 | 5 ms, 0.0001 | recovered, settled at 2.124 s | 0.5131 | 0.041 | 25.000 |
| fs_hot | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.463 s | 0.5131 | 0.041 | 25.000 |
| fs_hot | +0.2000 | 5 ms, 0.0001 | recovered, settled at 3.051 s | 0.5131 | 0.041 | 25.000 |
| fs_hot | +0.2437 | 5 ms, 0.0001 | recovered, settled at 4.251 s | 0.5131 | 0.041 | 25.000 |
| fs_hot | +0.2500 | 5 ms, 0.0001 | recovered, settled at 4.590 s | 0.5131 | 0.041 | 25.000 |
| fs_hot | +0.2625 | 5 ms, 0.0001 | recovered, settled at 5.736 s | 0.5131 | 0.041 | 25.000 |
| fs_hot | +0.2687 | 5 ms, 0.0001 | recovered, settled at 7.084 s | 0.5131 | 0.041 | 25.000 |
| fs_hot | +0.2750 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 21.108 s | 0.0000 | 1.999 | 21.108 |
| fs_hot | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.728 s | 0.0000 | 1.999 | 16.728 |
| fs_hot | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 13.626 s | 0.0000 | 1.999 | 13.626 |
| fs_hot | -0.5000 | 5 ms, 0.0001 | recovered, settled at 18.579 s | 0.5131 | 0.041 | 25.000 |

## sg13g2

| corner | step of in (V) | largest step, reltol | result | out at the end kept (V) | fg there (V) | kept to (s) |
|---|---|---|---|---|---|---|
| tt | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.933 s | 0.5457 | 0.190 | 25.000 |
| tt | +0.1000 | 5 ms, 0.0001 | recovered, settled at 2.145 s | 0.5457 | 0.190 | 25.000 |
| tt | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.468 s | 0.5457 | 0.190 | 25.000 |
| tt | +0.1750 | 5 ms, 0.0001 | recovered, settled at 2.756 s | 0.5457 | 0.190 | 25.000 |
| tt | +0.2000 | 5 ms, 0.0001 | recovered, settled at 3.311 s | 0.5457 | 0.190 | 25.000 |
| tt | +0.2250 | 5 ms, 0.0001 | recovered, settled at 6.167 s | 0.5457 | 0.190 | 25.000 |
| tt | +0.2313 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 18.671 s | 0.0000 | 1.999 | 18.671 |
| tt | +0.2375 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.742 s | 0.0000 | 1.999 | 17.742 |
| tt | +0.2500 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.856 s | 0.0000 | 1.999 | 16.856 |
| tt | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.271 s | 0.0000 | 1.999 | 15.271 |
| tt | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 13.485 s | 0.0000 | 1.999 | 13.485 |
| tt | -0.5000 | 5 ms, 0.0001 | recovered, settled at 23.557 s | 0.5460 | 0.190 | 25.000 |
| ss_cold | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.985 s | 0.5923 | 0.152 | 25.000 |
| ss_cold | +0.1000 | 5 ms, 0.0001 | recovered, settled at 2.154 s | 0.5923 | 0.152 | 25.000 |
| ss_cold | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.499 s | 0.5923 | 0.152 | 25.000 |
| ss_cold | +0.1750 | 5 ms, 0.0001 | recovered, settled at 2.971 s | 0.5923 | 0.152 | 25.000 |
| ss_cold | +0.1875 | 5 ms, 0.0001 | recovered, settled at 3.557 s | 0.5923 | 0.152 | 25.000 |
| ss_cold | +0.1938 | 5 ms, 0.0001 | recovered, settled at 4.305 s | 0.5923 | 0.152 | 25.000 |
| ss_cold | +0.2000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 19.972 s | 0.0000 | 1.999 | 19.972 |
| ss_cold | +0.2500 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.832 s | 0.0000 | 1.999 | 16.832 |
| ss_cold | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.770 s | 0.0000 | 1.999 | 15.770 |
| ss_cold | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 14.103 s | 0.0000 | 1.999 | 14.103 |
| ss_cold | -0.5000 | 5 ms, 0.0001 | recovered, settled at 21.653 s | 0.5923 | 0.152 | 25.000 |
| ff_hot | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.990 s | 0.4387 | 0.228 | 25.000 |
| ff_hot | +0.1000 | 5 ms, 0.0001 | recovered, settled at 2.369 s | 0.4387 | 0.228 | 25.000 |
| ff_hot | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.837 s | 0.4387 | 0.228 | 25.000 |
| ff_hot | +0.1750 | 5 ms, 0.0001 | recovered, settled at 3.169 s | 0.4387 | 0.228 | 25.000 |
| ff_hot | +0.2000 | 5 ms, 0.0001 | recovered, settled at 3.644 s | 0.4387 | 0.228 | 25.000 |
| ff_hot | +0.2500 | 5 ms, 0.0001 | recovered, settled at 8.646 s | 0.4387 | 0.228 | 25.000 |
| ff_hot | +0.2562 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 18.665 s | 0.0000 | 1.999 | 18.665 |
| ff_hot | +0.2625 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.457 s | 0.0000 | 1.999 | 17.457 |
| ff_hot | +0.2750 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.314 s | 0.0000 | 1.999 | 16.314 |
| ff_hot | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.145 s | 0.0000 | 1.999 | 15.145 |
| ff_hot | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 12.913 s | 0.0000 | 2.000 | 12.913 |
| ff_hot | -0.5000 | 5 ms, 0.0001 | not settled | 0.4798 | 0.228 | 25.000 |
| sf_cold | +0.0500 | 5 ms, 0.0001 | recovered, settled at 2.000 s | 0.5135 | 0.148 | 25.000 |
| sf_cold | +0.1000 | 5 ms, 0.0001 | recovered, settled at 2.268 s | 0.5135 | 0.148 | 25.000 |
| sf_cold | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.965 s | 0.5135 | 0.148 | 25.000 |
| sf_cold | +0.1750 | 5 ms, 0.0001 | recovered, settled at 7.437 s | 0.5135 | 0.148 | 25.000 |
| sf_cold | +0.1812 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 19.560 s | 0.0000 | 2.000 | 19.560 |
| sf_cold | +0.1875 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 18.882 s | 0.0000 | 2.000 | 18.882 |
| sf_cold | +0.2000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 18.154 s | 0.0000 | 1.999 | 18.154 |
| sf_cold | +0.2500 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.718 s | 0.0000 | 1.999 | 16.718 |
| sf_cold | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 15.753 s | 0.0000 | 1.999 | 15.753 |
| sf_cold | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 14.118 s | 0.0000 | 1.999 | 14.118 |
| sf_cold | -0.5000 | 5 ms, 0.0001 | recovered, settled at 21.768 s | 0.5135 | 0.148 | 25.000 |
| fs_hot | +0.0500 | 5 ms, 0.0001 | recovered, settled at 1.900 s | 0.5173 | 0.241 | 25.000 |
| fs_hot | +0.1000 | 5 ms, 0.0001 | recovered, settled at 2.150 s | 0.5173 | 0.241 | 25.000 |
| fs_hot | +0.1500 | 5 ms, 0.0001 | recovered, settled at 2.435 s | 0.5173 | 0.241 | 25.000 |
| fs_hot | +0.1750 | 5 ms, 0.0001 | recovered, settled at 2.622 s | 0.5173 | 0.241 | 25.000 |
| fs_hot | +0.2000 | 5 ms, 0.0001 | recovered, settled at 2.871 s | 0.5173 | 0.241 | 25.000 |
| fs_hot | +0.2500 | 5 ms, 0.0001 | recovered, settled at 3.844 s | 0.5173 | 0.241 | 25.000 |
| fs_hot | +0.2750 | 5 ms, 0.0001 | recovered, settled at 5.495 s | 0.5173 | 0.241 | 25.000 |
| fs_hot | +0.2812 | 5 ms, 0.0001 | recovered, settled at 7.181 s | 0.5173 | 0.241 | 25.000 |
| fs_hot | +0.2875 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 17.929 s | 0.0000 | 2.000 | 17.929 |
| fs_hot | +0.3000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 16.009 s | 0.0000 | 2.000 | 16.009 |
| fs_hot | +0.4000 | 5 ms, 0.0001 | latched low (out below 50 mV over the last 2 s kept); fg passed 2 V at 12.842 s | 0.0000 | 2.000 | 12.842 |
| fs_hot | -0.5000 | 5 ms, 0.0001 | not settled | 0.5306 | 0.241 | 25.000 |
