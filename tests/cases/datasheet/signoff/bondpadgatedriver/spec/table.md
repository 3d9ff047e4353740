| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Propagation delay, input rising 50% to gate rising 50%, trim code 0 | at most 3.5 | 2.2006 | ns | ss_hot | 1.3798 | 2.2006 | met on the schematic |
| Propagation delay, input falling 50% to gate falling 50%, trim code 0 | at most 3.5 | 2.3796 | ns | ss_hot | 1.5688 | 2.3796 | met on the schematic |
| Gate rise time at the capacitor, 10% to 90% | at most 2.5 | 0.94114 | ns | ss_hot | 0.66154 | 0.94114 | met on the schematic |
| Gate fall time at the capacitor, 90% to 10% | at most 2.5 | 1.0972 | ns | ss_hot | 0.81741 | 1.0972 | met on the schematic |
| Stretch: rising delay at the slow corner | at most 2.5 | 2.2006 | ns | ss_hot | 2.2006 | 2.2006 | met on the schematic (stretch) |
| Stretch: falling delay at the slow corner | at most 2.5 | 2.3796 | ns | ss_hot | 2.3796 | 2.3796 | met on the schematic (stretch) |
| Gate low-pulse width minus input low-pulse width, at the code that the trim procedure chose for this process at 27 C and nominal supplies | at least -200, at most 200 | -87.774 | ps | ss_cold | -87.774 | 33.54 | met on the schematic |
| Stretch: trimmed distortion | at least -80, at most 80 | -87.774 | ps | ss_cold | -87.774 | 33.54 | missed on the schematic (stretch) |
| Distortion at mid-scale code 4, before trim (reported) | no limit | 37.635 | ps | tt | -48.28 | 63.164 | measured on the schematic (stretch) |
| Lowest gate voltage during a 10 ns low input pulse, trim code 0 | at most 0.5 | -0.010357 | V | ff_cold | -0.01138 | -0.010357 | met on the schematic |
| Gate as a share of VDDH 10 ns after the input returns high | at least 90 | 100 | % | tt | 100 | 100 | met on the schematic |
| 10 ns pulse, lowest gate voltage, 20 mismatch samples at each slow corner | at most 0.5 | -0.010738 | V | ss_cold sample 5 | -0.011396 | -0.010738 | met on the schematic |
| 10 ns pulse, recovered gate level, 20 mismatch samples at each slow corner | at least 90 | 100 | % | ss_hot sample 1 | 100 | 100 | met on the schematic |
| Largest distance of the gate from its holding rail during 0.5 V steps in 2 ns, up and down, on VDDH and on VSSH alone, input high and low | at most 0.5 | 0.082242 | V | ss_hot | 0.058242 | 0.082242 | met on the schematic |
| Latch state changes during the same steps | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest gate voltage during and after the ramp, input low | at most 0.5 | 0.016893 | V | ss_hot | 0.015508 | 0.016893 | met on the schematic |
| Input high: time from VDDH passing 4.5 V (the end of the ramp where VDDH is 4.5 V) until the gate stays above 90% of VDDH | at most 200 | 81.277 | ns | ss_cold | 0 | 81.277 | met on the schematic |
| Power from VDDL, VDDH and the bias reference at 1 MHz, 50% duty, into the gate load | at most 1 | 0.34254 | mW | tt | 0.34254 | 0.34254 | met on the schematic |
| Input edges of the PWM test pattern that the gate fails to follow, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Input edges of the PWM test pattern that the gate fails to follow | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest difference of the Verilog-A model's propagation delays from the transistors', with parameters from block runs at the same corner | at most 10 | 5.2 | % | ss_cold | 2.9 | 5.2 | met on the schematic |
| Largest difference of the model's distortion from the transistors' at codes 0, 3 and 7 | at most 60 | 33.7 | ps | ss_cold | 15.2 | 33.7 | met on the schematic |
| Missed edges of the PWM test pattern with nothing driving ibias | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
