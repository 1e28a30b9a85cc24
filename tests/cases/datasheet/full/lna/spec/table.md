| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain from the source open-circuit voltage to the mixer node, lowest over 800 to 1000 MHz | at least 18 | 21.473 | dB | ss_hot | 21.473 | 23.544 | met on the schematic |
| noise figure from .noise with coil loss, highest over 800 to 1000 MHz | at most 4 | 2.9783 | dB | ss_hot | 1.8273 | 2.9783 | met on the schematic |
| input reflection in 50 ohm, highest over 800 to 1000 MHz | at most -8 | -10.771 | dB | ff_hot | -11.427 | -10.771 | met on the schematic |
| time from enable rising until the 900 MHz gain stays within 1 dB of its final value | at most 300 | 195.56 | ns | ss_cold | 118.89 | 195.56 | met on the schematic |
| core current after the trim search, every mismatch sample | at least 1.9, at most 2.1 | 2.063 | mA | ss_hot sample 4 | 1.9542 | 2.063 | met on the schematic |
| lower of the two drops across the matched sense resistors at the last comparison | at least 400 | 425.7 | mV | ff_hot sample 1 | 425.7 | 575.55 | met on the schematic |
| power from every supply pin, enabled and trimmed | at most 9 | 4.185 | mW | tt | 4.185 | 4.185 | met on the schematic |
| current from every supply pin with enable low | at most 2 | 0.137 | uA | ff_hot | 0.137 | 0.137 | met on the schematic |
| whole circuit on transistors: wake, trim search by the logic, then 900 MHz gain from a transient | at least 18 | 26.204 | dB | tt | 26.204 | 26.204 | met on the schematic |
| whole circuit on transistors: wake, trim search by the logic, then 900 MHz gain from a transient | at least 18 | 25.32 | dB | ss_hot | 25.32 | 26.204 | met on the schematic |
| lowest real part of the impedance into RFIN, 1 MHz to 30 GHz, output on its mixer load | at least 0 | 0.22941 | ohm | ss_hot | 0.22941 | 0.40531 | met on the schematic |
| phase margin of the bias reference's amplifier loop | at least 45 | 54.589 | deg | ss_cold | 54.589 | 64.602 | met on the schematic |
| bias reference within 5% of its final current after enable, from zero current | at most 300 | 212.16 | ns | ss_hot | 146.29 | 212.16 | met on the schematic |
| model gain at 900 MHz less the transistors' at the same corner | at least -0.5, at most 0.5 | 0.34 | dB | ss_hot | -0.21 | 0.34 | met |
| failed checks of the trim logic against the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the routed trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 12.3 | ns | tt | 12.3 | 12.3 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.081 | ns | tt | 0.081 | 0.081 | met |
| core current at the middle code before the search, reported | no limit | 2.1221 | mA | tt sample 1 | 1.647 | 2.4407 | measured on the schematic (stretch) |
| noise figure, highest over 800 to 1000 MHz | at most 2.5 | 2.3167 | dB | tt | 2.3167 | 2.3167 | met on the schematic (stretch) |
| input reflection at 900 MHz | at most -10 | -16.146 | dB | ss_cold | -21.223 | -16.146 | met on the schematic (stretch) |
| input third-order intercept from the model, reported | no limit | -8.4 | dBm | tt | -10.2 | -7.9 | measured (stretch) |
| input 1 dB compression from the model, reported | no limit | -18.6 | dBm | tt | -20.4 | -18.1 | measured (stretch) |
| drawn core, bounding box, reported | no limit | 8837.6 | um2 | the bounding box of lna_core | 8837.6 | 8837.6 | measured (stretch) |
| core current at the corner on the code found at 27 C and 1.8 V | at least 1.9, at most 2.1 | 1.9714 | mA | ss_cold | 1.9714 | 2.0041 | met on the schematic |
| core current after a power-up reset and a load of the stored code, with no clock or IREF | at least 1.9, at most 2.1 | 2.0173 | mA | ss_hot | 1.9862 | 2.0173 | met on the schematic |
| codes between the stored code and the one read back after the load | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest error of the core current from its final value from 300 ns after EN to the end of the record, the worse of a settled power-down and a short EN-low pulse | at most 5 | 1.115 | % | ss_hot | 0.041 | 1.115 | met on the schematic |
| change of M1's current over Ms's, sense switches closed at the held code, as Ls's DC resistance goes from half to all of its 900 MHz loss | at least -1, at most 1 | 0.0049734 | % | ss_hot | 0.0029879 | 0.0049734 | met on the schematic |
| codes between the search by the logic on transistors and the same search at DC | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| model gain at 800 MHz less the transistors' at the same corner | at least -0.5, at most 0.5 | -0.018 | dB | ss_cold | -0.018 | -0.008 | met |
| model gain at 1000 MHz less the transistors' at the same corner | at least -0.5, at most 0.5 | -0.023 | dB | ss_hot | -0.023 | -0.016 | met |
