# Temperature coefficient of res_xhigh_po in the bias cell

The benches did not see the temperature coefficient of the res_xhigh_po body when this study was made. The kit writes the body's resistance as an expression of its own terminal voltages, and ngspice turns such a resistor into a B source and drops the tc1 and tc2 of its model, so the body keeps its 25 C value at every temperature. Only the heads, which are plain values, keep their small coefficients. The 27 kOhm array of the bias cell therefore measured 26.97 kOhm at -40 C, 26.98 kOhm at 27 C and 26.89 kOhm at 125 C at tt in ngspice, where the kit's model says 31.5 kOhm, 26.9 kOhm and 21.1 kOhm. This note gives the bias cell's core current with and without the coefficient, and stays as the record of the difference.

Since commit a403a16 every bench whose netlist holds a res_xhigh_po body sources `benches/resistor_tc.ctl` before its first analysis. The step reads ngspice's expanded listing, gives each body's B source the tc1 and tc2 of its own model with `alter`, and moves the B source's reference temperature from the circuit's 27 C to the model's 25 C with `dtemp`. Since `alter` does not parse the circuit again, a sign-off run keeps its mismatch draw. The kit's sheet parameter cannot be stepped with `alterparam` instead, because ngspice 45 finds no parameter whose expression holds `GAUSS`. `tests/test_resistor_tc.tcl` holds the stepped 27 kOhm array to the model with its coefficient within 0.5 % at ss_m40_rchigh, tt_m40, tt_27, tt_125 and ff_125_rclow; it agreed within 0.005 % at each on commit a403a16.

## Method

The model `resbody` gives tc1 = -1.47e-3 - 5e-7 rs per kelvin and tc2 = 2.7e-6 per kelvin squared about tnom = 25 C, with rs the sheet resistance of the corner: tc1 is -2.47e-3 at the nominal 2000 ohm, -2.62e-3 with R high and -2.32e-3 with R low. The body resistance is rs leff / weff with leff = l - 0.0592 um, so we scale leff of every segment of a study copy of the array by f(T) = 1 + tc1 (T - 25) + tc2 (T - 25)^2. At the nominal sheet f is 1.172 at -40 C, 0.995 at 27 C and 0.780 at 125 C; with R high it is 1.182 at -40 C and with R low 0.795 at 125 C. The study deck runs the whole bias cell on that copy and measures the core current with a unit of the mirror on `vbp`, and R with a copy of the scaled array at 2 uA.

The hand value is I = UT ln 8 / R(T), with R(T) from the resistor model that the sizing also uses (`colmatch/sizing/resistor.tcl`): the kit's body and head terms for every segment of the array, the bodies scaled by f(T) and the heads by their own coefficients, with the voltage and substrate terms left out.

## Results

The figures come from `tclsh benches/study/res_tc.tcl`, at the 17 corners of the specification, one ngspice run a case in `build/run/study/res_tc/CORNER/signed` (as signed off) and `.../scaled` (with the coefficient).

| Corner | R as signed off, kOhm | R with the coefficient, kOhm | Core current as signed off, uA | Core current with the coefficient, uA | UT ln 8 / R with the coefficient, uA | Core current over UT ln 8 / R, as signed off | the same, with the coefficient |
|---|---|---|---|---|---|---|---|
| tt_m40 | 26.97 | 31.51 | 1.392 | 1.202 | 1.325 | 0.899 | 0.907 |
| tt_27 | 26.98 | 26.85 | 2.048 | 2.058 | 2.002 | 1.028 | 1.028 |
| tt_125 | 26.89 | 21.07 | 3.014 | 3.789 | 3.385 | 1.136 | 1.119 |
| ss_m40 | 26.97 | 31.51 | 1.301 | 1.123 | 1.325 | 0.840 | 0.847 |
| ss_27 | 26.98 | 26.85 | 1.969 | 1.978 | 2.002 | 0.988 | 0.988 |
| ss_125 | 26.89 | 21.07 | 2.922 | 3.677 | 3.385 | 1.102 | 1.086 |
| ff_m40 | 26.97 | 31.51 | 1.477 | 1.277 | 1.325 | 0.954 | 0.963 |
| ff_27 | 26.98 | 26.85 | 2.129 | 2.139 | 2.002 | 1.068 | 1.068 |
| ff_125 | 26.89 | 21.07 | 3.143 | 3.941 | 3.385 | 1.185 | 1.164 |
| sf_m40 | 26.97 | 31.51 | 1.295 | 1.117 | 1.325 | 0.836 | 0.843 |
| sf_27 | 26.98 | 26.85 | 1.967 | 1.976 | 2.002 | 0.987 | 0.987 |
| sf_125 | 26.89 | 21.07 | 2.917 | 3.672 | 3.385 | 1.100 | 1.085 |
| fs_m40 | 26.97 | 31.51 | 1.481 | 1.281 | 1.325 | 0.956 | 0.967 |
| fs_27 | 26.98 | 26.85 | 2.141 | 2.151 | 2.002 | 1.075 | 1.074 |
| fs_125 | 26.89 | 21.07 | 3.232 | 4.036 | 3.385 | 1.218 | 1.192 |
| ss_m40_rchigh | 31.00 | 36.52 | 1.138 | 0.975 | 1.144 | 0.845 | 0.853 |
| ff_125_rclow | 22.87 | 18.26 | 3.657 | 4.508 | 3.906 | 1.172 | 1.154 |

With the coefficient the core current rises 1.84 times from 27 C to 125 C at tt, where the signed-off simulation shows 1.47 times. At tt it is 14 % lower at -40 C and 26 % higher at 125 C than simulated, and over the corners it runs from 0.98 uA to 4.51 uA where the sign-off shows 1.14 uA to 3.66 uA. At ss -40 C with R high it is 0.975 uA, below the 1.0 uA of our own row on the running current, which the sign-off cannot see. At ff 125 C with R low it is 4.51 uA, 2.2 times the tt 27 C current; if the OTA's 61 uA at tt 27 C scale with the core current, the OTA draws about 134 uA there, against the limit of 150 uA.

The core itself departs from UT ln 8 / R through its mirror and PNPs (see the design note "PTAT bias cell of the Miller OTA", section Currents): as signed off its current is 0.84 to 1.22 times UT ln 8 / R, and with the coefficient 0.84 to 1.19 times. The coefficient therefore moves the current as the hand value says, to within 0.03 % at 27 C, 0.8 % to 1.1 % at -40 C and 1.4 % to 2.1 % at 125 C; the largest difference is at fs 125 C, where the mirror's current depends most on its drain voltage.

## Test

`tests/test_bias_tc.tcl` runs the study at the 17 corners and requires, for each, that the array's copy agrees with that model within 0.2 % with and without the coefficient, that the core current over UT ln 8 / R agrees with and without the coefficient within 3 %, and that the coefficient moves the current the way R moves it. The 3 % holds the first-order change of the core's own ratio with its current. A 26 % change of current moves the mirror's diode and output drain voltages apart by (2 n + 1) UT ln 1.26, about 30 mV at 125 C, which at the mirror's 0.2 to 0.3 per volt is up to 0.9 % of its branch ratio. The signed-off runs at tt move the core's ratio by 1.9 times ln of the branch ratio, so up to 1.7 %, and the PNPs' current density adds a few tenths; the study shows at most 2.1 %. The test also passes ratios 2.99 % apart and refuses ratios 3.01 % apart in both orders, and refuses a nan, negative, zero or empty value, an empty output, a nan figure, a missing figure line and a missing output file.
