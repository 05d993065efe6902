# extracted ladse_comp, eighth cut (signoff extract signoff/ladse_fe.toml ladse_comp)
## wire (aF, Magic's coupling capacitors), by neighbour
| DP to | aF | DN to | aF |
|---|---|---|---|
| VSS | 531.5 | VSS | 545.2 |
| dn | 436.7 | dp | 436.7 |
| INN | 145.6 | INP | 149.6 |
| VDD | 106.9 | VDD | 108.4 |
| xs1_s | 73.1 | xs1_s | 55.6 |
| clkd | 63.0 | clkd | 62.6 |
| xn | 32.8 | xp | 33.2 |
| INP | 24.8 | INN | 20.1 |
| CLK | 7.8 | CLK | 6.9 |
| xp | 5.5 | xn | 5.6 |
| clkb | 2.4 | clkb | 1.8 |
| yn | 1.1 | yp | 1.1 |
| all | 1431.2 | all | 1426.8 |
| all but DN | 994.5 | all but DP | 990.1 |
## devices with a terminal on D (extracted geometry)
- sensing MR3/MR4 (gate): X0 sg13_lv_nmos w=0.4u l=0.5u, g on DP
- input pair XM1/XM2: X4 sg13_lv_nmos w=0.5u l=6u, s on DN as=0.17p ps=1.68u
- input pair XM1/XM2: X7 sg13_lv_nmos w=0.5u l=6u, s on DP as=0.17p ps=1.68u
- input pair XM1/XM2: X10 sg13_lv_nmos w=0.5u l=6u, d on DP ad=0.17p pd=1.68u
- input pair XM1/XM2: X14 sg13_lv_nmos w=0.5u l=6u, d on DN ad=0.17p pd=1.68u
- precharge MR1/MR2: X26 sg13_lv_pmos w=0.15u l=0.13u, s on DP as=0.1005p ps=1.34u
- precharge MR1/MR2: X27 sg13_lv_pmos w=0.15u l=0.13u, d on DN ad=0.1005p pd=1.34u
- sensing MR3/MR4 (gate): X28 sg13_lv_nmos w=0.4u l=0.5u, g on DN
## tt: D at 0.94 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 890.4 | 890.4 |
| input pair XM1/XM2: of which junction | 304.3 | 304.3 |
| precharge MR1/MR2 | 168.7 | 168.7 |
| precharge MR1/MR2: of which junction | 117.3 | 117.3 |
| sensing MR3/MR4 (gate) | 2496.5 | 2496.6 |
| devices, all (no wires) | 3552.6 | 3552.6 |
| wire, all but the other D (netlist) | 994.5 | 990.1 |
| wire (AC: whole less no wires) | 985.5 | 981.2 |
| whole, common mode (C_D) | 4538.1 | 4533.8 |
| DP alone driven; DP to DN | 4961.8 | 425.1 |
## slow_cold: D at 0.88 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 886.1 | 886.1 |
| input pair XM1/XM2: of which junction | 325.3 | 325.3 |
| precharge MR1/MR2 | 178.1 | 178.1 |
| precharge MR1/MR2: of which junction | 126.6 | 126.6 |
| sensing MR3/MR4 (gate) | 2425.6 | 2425.6 |
| devices, all (no wires) | 3488.0 | 3488.0 |
| wire, all but the other D (netlist) | 994.5 | 990.1 |
| wire (AC: whole less no wires) | 986.5 | 982.1 |
| whole, common mode (C_D) | 4474.4 | 4470.1 |
| DP alone driven; DP to DN | 4902.5 | 429.3 |
## fast_hot: D at 1.00 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 908.5 | 908.6 |
| input pair XM1/XM2: of which junction | 286.6 | 286.6 |
| precharge MR1/MR2 | 161.7 | 161.7 |
| precharge MR1/MR2: of which junction | 110.0 | 110.0 |
| sensing MR3/MR4 (gate) | 2570.6 | 2570.6 |
| devices, all (no wires) | 3635.2 | 3635.2 |
| wire, all but the other D (netlist) | 994.5 | 990.1 |
| wire (AC: whole less no wires) | 985.2 | 980.8 |
| whole, common mode (C_D) | 4620.3 | 4616.0 |
| DP alone driven; DP to DN | 5041.0 | 422.2 |
