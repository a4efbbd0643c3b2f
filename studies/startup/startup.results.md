Power-up on the schematic, written by studies/startup/startup.py; SG13G2 runs with
cap_cmim_plain (studies/step/standin.py). Each corner's power-down run, which gives fg unpowered
with the equilibrium charge, caps the tunnelling exponent 2 V above Vfg0 (see the script).
Offsets are from that unpowered fg. The supply ramps at 1 ms
over 0.1 ms, the bias after the delay over the ramp given. Settled: the time after
which out stays within 5 mV of its equilibrium, measured from the start of the run.
Each run follows 20 s after the bias arrives, with the largest time step given, and is kept
up to where fg passes 2 V: once out is latched low the written tunnelling term, which
rises with V(fg), runs fg away. Latched low: not settled, and out below
50 mV over the last 2 s kept. The offsets and delays between the grid's steps are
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
