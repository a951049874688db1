# Every reported figure of curmon against an independent simulation

Written by `make xcheck DOC=1` (xcheck/xcheck.tcl) on 2026-12-17. The independent decks (xcheck/decks/*.sp) are written for this check alone: they share with the benches and the generators only the device under test (pre-layout: xschem's simulation netlist of cells/curmon.sch, the kit symbols' junction areas, its nrd/nrs diffusion squares taken out as the benches' circuit has none; post-layout: the reduced R+C netlist of the benches) and the kit's models. Form: full; stages: pre and post. Agreement: |independent - committed| <= max(abs, rel x |committed|), per family:

| family | rel | abs | why |
|---|---:|---:|---|
| cap | 0.01 | 0.001 | pin capacitance by AC current injected into the pin at 1 MHz, resting state; measured agreement 0.02 % |
| leak | 0.01 | 0 | VDD_IN x (I(VDD_IN) - 1 mA) at the 1 mA operating point; agreement 0.001 % |
| volt | 0.01 | 0.001 | supply pins at the 1 mA operating point: VDD_OUT is the map's VDD less the pass drop (2.3..3.7 mV) |
| edge | 0.01 | 0.01 | 20..80 % transition, 0.2 ns step cap as the generator's; agreement 0.02 % (views print 1 ps) |
| edly | 0.01 | 0.1 | step-to-50 % delay; the views print 0.1 ns |
| trip | 0.01 | 0 | load current at which ALARM crosses VDD/2 on the same slow ramp; agreement 0.03 % (the record prints 4 digits) |
| delay | 0.01 | 0 | 1 -> 40 mA step to ALARM at VDD/2; agreement 0.01 % |
| drop | 0.01 | 0.05 | a DC operating point at 10 mA; agreement 0.01 % |
| iq | 0.01 | 0 | a DC operating point at no load; agreement 0.04 % |
| deglitch | 0.01 | 0.3 | bisection to 0.3 ns on both sides (the bench's 10 steps); agreement 0.005 ns |
| startup | 0.02 | 0.005 | settling into a 1 % band, 5 ns step cap as the bench's; agreement 0.5 ns |
| set | 0.01 | 0.1 | peak after a 10/50 ps strike: the decks' strike (two first-order stages) peaks 0.5 % above the bench's PWL; agreement +0.04..+0.06 %VDD |
| qcrit | 0 | 2 | bisection to 1 fC on both sides; agreement -1 fC (the strike shape above) |

| check | committed in | committed | independent | difference | tolerance | verdict |
|---|---|---:|---:|---:|---:|---|
| curmon.lib IREF capacitance (pF) | curmon.lib at tt_27C_1.20V | 0.4622 | 0.462215 | 1.5e-05 | 0.004622 | agree |
| curmon.lib ALARM capacitance (pF) | curmon.lib at tt_27C_1.20V | 0.2089 | 0.208945 | 4.5e-05 | 0.002089 | agree |
| curmon.lib cell_leakage_power (nW) | curmon.lib at tt_27C_1.20V | 13647.12 | 13647.1 | -0.02 | 136.5 | agree |
| curmon.lib voltage_map VDD_IN (V) | curmon.lib at tt_27C_1.20V | 1.2 | 1.2 | 0 | 0.012 | agree |
| curmon.lib voltage_map VDD_OUT (V) | curmon.lib at tt_27C_1.20V | 1.2 | 1.19736 | -0.00264 | 0.012 | agree |
| curmon.lib voltage_map VSS (V) | curmon.lib at tt_27C_1.20V | 0.0 | 0 | 0 | 0.001 | agree |
| curmon.lib ALARM rise at C_L 0.000 pF (ns) | curmon.lib header table | 11.389 | 11.3889 | -0.0001 | 0.1139 | agree |
| curmon.lib ALARM fall at C_L 0.000 pF (ns) | curmon.lib header table | 2.169 | 2.1692 | 0.0002 | 0.02169 | agree |
| curmon.lib ALARM drise at C_L 0.000 pF (ns) | curmon.lib header table | 93.8 | 93.7891 | -0.0109 | 0.938 | agree |
| curmon.lib ALARM dfall at C_L 0.000 pF (ns) | curmon.lib header table | 76.7 | 76.7163 | 0.0163 | 0.767 | agree |
| curmon.lib ALARM rise at C_L 0.010 pF (ns) | curmon.lib header table | 11.633 | 11.6326 | -0.0004 | 0.1163 | agree |
| curmon.lib ALARM fall at C_L 0.010 pF (ns) | curmon.lib header table | 2.267 | 2.2668 | -0.0002 | 0.02267 | agree |
| curmon.lib ALARM drise at C_L 0.010 pF (ns) | curmon.lib header table | 94.2 | 94.171 | -0.029 | 0.942 | agree |
| curmon.lib ALARM dfall at C_L 0.010 pF (ns) | curmon.lib header table | 76.8 | 76.7937 | -0.0063 | 0.768 | agree |
| curmon.lib ALARM rise at C_L 0.050 pF (ns) | curmon.lib header table | 12.574 | 12.5742 | 0.0002 | 0.1257 | agree |
| curmon.lib ALARM fall at C_L 0.050 pF (ns) | curmon.lib header table | 2.649 | 2.6496 | 0.0006 | 0.02649 | agree |
| curmon.lib ALARM drise at C_L 0.050 pF (ns) | curmon.lib header table | 95.6 | 95.6094 | 0.0094 | 0.956 | agree |
| curmon.lib ALARM dfall at C_L 0.050 pF (ns) | curmon.lib header table | 77.1 | 77.1004 | 0.0004 | 0.771 | agree |
| curmon.lib ALARM rise at C_L 0.200 pF (ns) | curmon.lib header table | 15.813 | 15.8135 | 0.0005 | 0.1581 | agree |
| curmon.lib ALARM fall at C_L 0.200 pF (ns) | curmon.lib header table | 4.122 | 4.1218 | -0.0002 | 0.04122 | agree |
| curmon.lib ALARM drise at C_L 0.200 pF (ns) | curmon.lib header table | 100.2 | 100.153 | -0.047 | 1.002 | agree |
| curmon.lib ALARM dfall at C_L 0.200 pF (ns) | curmon.lib header table | 78.2 | 78.2391 | 0.0391 | 0.782 | agree |
| curmon.lib max_transition (ns) | curmon.lib at tt_27C_1.20V | 15.813 | 15.8135 | 0.0005 | 0.1581 | agree |
| curmon.lib max_capacitance (pF) | curmon.lib at tt_27C_1.20V | 0.2 | 0.200 | 0 | 0.002 | agree |
| curmon_ss.lib IREF capacitance (pF) | curmon_ss.lib at ss_-40C_1.08V | 0.3313 | 0.331263 | -3.7e-05 | 0.003313 | agree |
| curmon_ss.lib ALARM capacitance (pF) | curmon_ss.lib at ss_-40C_1.08V | 0.209 | 0.209023 | 2.3e-05 | 0.00209 | agree |
| curmon_ss.lib cell_leakage_power (nW) | curmon_ss.lib at ss_-40C_1.08V | 11506.644 | 11506.6 | -0.044 | 115.1 | agree |
| curmon_ss.lib voltage_map VDD_IN (V) | curmon_ss.lib at ss_-40C_1.08V | 1.08 | 1.08 | 0 | 0.0108 | agree |
| curmon_ss.lib voltage_map VDD_OUT (V) | curmon_ss.lib at ss_-40C_1.08V | 1.08 | 1.07633 | -0.00367 | 0.0108 | agree |
| curmon_ss.lib voltage_map VSS (V) | curmon_ss.lib at ss_-40C_1.08V | 0.0 | 0 | 0 | 0.001 | agree |
| curmon_ss.lib ALARM rise at C_L 0.000 pF (ns) | curmon_ss.lib header table | 14.559 | 14.5588 | -0.0002 | 0.1456 | agree |
| curmon_ss.lib ALARM fall at C_L 0.000 pF (ns) | curmon_ss.lib header table | 3.343 | 3.3435 | 0.0005 | 0.03343 | agree |
| curmon_ss.lib ALARM drise at C_L 0.000 pF (ns) | curmon_ss.lib header table | 92.3 | 92.3405 | 0.0405 | 0.923 | agree |
| curmon_ss.lib ALARM dfall at C_L 0.000 pF (ns) | curmon_ss.lib header table | 83.9 | 83.9146 | 0.0146 | 0.839 | agree |
| curmon_ss.lib ALARM rise at C_L 0.010 pF (ns) | curmon_ss.lib header table | 14.993 | 14.9934 | 0.0004 | 0.1499 | agree |
| curmon_ss.lib ALARM fall at C_L 0.010 pF (ns) | curmon_ss.lib header table | 3.452 | 3.4524 | 0.0004 | 0.03452 | agree |
| curmon_ss.lib ALARM drise at C_L 0.010 pF (ns) | curmon_ss.lib header table | 92.9 | 92.8562 | -0.0438 | 0.929 | agree |
| curmon_ss.lib ALARM dfall at C_L 0.010 pF (ns) | curmon_ss.lib header table | 84.0 | 84.0338 | 0.0338 | 0.84 | agree |
| curmon_ss.lib ALARM rise at C_L 0.050 pF (ns) | curmon_ss.lib header table | 16.730 | 16.7304 | 0.0004 | 0.1673 | agree |
| curmon_ss.lib ALARM fall at C_L 0.050 pF (ns) | curmon_ss.lib header table | 3.887 | 3.887 | 0 | 0.03887 | agree |
| curmon_ss.lib ALARM drise at C_L 0.050 pF (ns) | curmon_ss.lib header table | 94.8 | 94.8414 | 0.0414 | 0.948 | agree |
| curmon_ss.lib ALARM dfall at C_L 0.050 pF (ns) | curmon_ss.lib header table | 84.5 | 84.4968 | -0.0032 | 0.845 | agree |
| curmon_ss.lib ALARM rise at C_L 0.200 pF (ns) | curmon_ss.lib header table | 23.355 | 23.3551 | 0.0001 | 0.2336 | agree |
| curmon_ss.lib ALARM fall at C_L 0.200 pF (ns) | curmon_ss.lib header table | 5.589 | 5.5888 | -0.0002 | 0.05589 | agree |
| curmon_ss.lib ALARM drise at C_L 0.200 pF (ns) | curmon_ss.lib header table | 101.6 | 101.61 | 0.01 | 1.016 | agree |
| curmon_ss.lib ALARM dfall at C_L 0.200 pF (ns) | curmon_ss.lib header table | 86.1 | 86.1107 | 0.0107 | 0.861 | agree |
| curmon_ss.lib max_transition (ns) | curmon_ss.lib at ss_-40C_1.08V | 23.355 | 23.3551 | 0.0001 | 0.2336 | agree |
| curmon_ss.lib max_capacitance (pF) | curmon_ss.lib at ss_-40C_1.08V | 0.2 | 0.200 | 0 | 0.002 | agree |
| curmon_ff.lib IREF capacitance (pF) | curmon_ff.lib at ff_125C_1.32V | 0.5466 | 0.546643 | 4.3e-05 | 0.005466 | agree |
| curmon_ff.lib ALARM capacitance (pF) | curmon_ff.lib at ff_125C_1.32V | 0.2089 | 0.208858 | -4.2e-05 | 0.002089 | agree |
| curmon_ff.lib cell_leakage_power (nW) | curmon_ff.lib at ff_125C_1.32V | 15825.216 | 15825.2 | -0.016 | 158.3 | agree |
| curmon_ff.lib voltage_map VDD_IN (V) | curmon_ff.lib at ff_125C_1.32V | 1.32 | 1.32 | 0 | 0.0132 | agree |
| curmon_ff.lib voltage_map VDD_OUT (V) | curmon_ff.lib at ff_125C_1.32V | 1.32 | 1.31771 | -0.00229 | 0.0132 | agree |
| curmon_ff.lib voltage_map VSS (V) | curmon_ff.lib at ff_125C_1.32V | 0.0 | 0 | 0 | 0.001 | agree |
| curmon_ff.lib ALARM rise at C_L 0.000 pF (ns) | curmon_ff.lib header table | 9.879 | 9.8793 | 0.0003 | 0.09879 | agree |
| curmon_ff.lib ALARM fall at C_L 0.000 pF (ns) | curmon_ff.lib header table | 2.003 | 2.0026 | -0.0004 | 0.02003 | agree |
| curmon_ff.lib ALARM drise at C_L 0.000 pF (ns) | curmon_ff.lib header table | 104.6 | 104.604 | 0.004 | 1.046 | agree |
| curmon_ff.lib ALARM dfall at C_L 0.000 pF (ns) | curmon_ff.lib header table | 93.3 | 93.3191 | 0.0191 | 0.933 | agree |
| curmon_ff.lib ALARM rise at C_L 0.010 pF (ns) | curmon_ff.lib header table | 10.135 | 10.1349 | -0.0001 | 0.1013 | agree |
| curmon_ff.lib ALARM fall at C_L 0.010 pF (ns) | curmon_ff.lib header table | 2.094 | 2.0942 | 0.0002 | 0.02094 | agree |
| curmon_ff.lib ALARM drise at C_L 0.010 pF (ns) | curmon_ff.lib header table | 104.9 | 104.89 | -0.01 | 1.049 | agree |
| curmon_ff.lib ALARM dfall at C_L 0.010 pF (ns) | curmon_ff.lib header table | 93.4 | 93.388 | -0.012 | 0.934 | agree |
| curmon_ff.lib ALARM rise at C_L 0.050 pF (ns) | curmon_ff.lib header table | 11.111 | 11.1105 | -0.0005 | 0.1111 | agree |
| curmon_ff.lib ALARM fall at C_L 0.050 pF (ns) | curmon_ff.lib header table | 2.465 | 2.4651 | 0.0001 | 0.02465 | agree |
| curmon_ff.lib ALARM drise at C_L 0.050 pF (ns) | curmon_ff.lib header table | 106.0 | 105.989 | -0.011 | 1.06 | agree |
| curmon_ff.lib ALARM dfall at C_L 0.050 pF (ns) | curmon_ff.lib header table | 93.7 | 93.6601 | -0.0399 | 0.937 | agree |
| curmon_ff.lib ALARM rise at C_L 0.200 pF (ns) | curmon_ff.lib header table | 14.309 | 14.3087 | -0.0003 | 0.1431 | agree |
| curmon_ff.lib ALARM fall at C_L 0.200 pF (ns) | curmon_ff.lib header table | 3.871 | 3.8713 | 0.0003 | 0.03871 | agree |
| curmon_ff.lib ALARM drise at C_L 0.200 pF (ns) | curmon_ff.lib header table | 109.6 | 109.624 | 0.024 | 1.096 | agree |
| curmon_ff.lib ALARM dfall at C_L 0.200 pF (ns) | curmon_ff.lib header table | 94.7 | 94.6784 | -0.0216 | 0.947 | agree |
| curmon_ff.lib max_transition (ns) | curmon_ff.lib at ff_125C_1.32V | 14.309 | 14.3087 | -0.0003 | 0.1431 | agree |
| curmon_ff.lib max_capacitance (pF) | curmon_ff.lib at ff_125C_1.32V | 0.2 | 0.200 | 0 | 0.002 | agree |
| trip_threshold tt_27C_1.20V pre | curmon-figures.md | 20.2 | 20.1964 | -0.0036 | 0.202 | agree |
| trip_threshold ss_-40C_1.08V pre | curmon-figures.md | 20.6 | 20.6019 | 0.0019 | 0.206 | agree |
| trip_threshold ff_125C_1.32V pre | curmon-figures.md | 19.39 | 19.385 | -0.005 | 0.1939 | agree |
| trip_threshold tt_27C_1.20V post | curmon-figures.md | 18.88 | 18.8789 | -0.0011 | 0.1888 | agree |
| trip_threshold ss_-40C_1.08V post | curmon-figures.md | 19.82 | 19.816 | -0.004 | 0.1982 | agree |
| trip_delay tt_27C_1.20V pre | curmon-figures.md | 93.83 | 93.8318 | 0.0018 | 0.9383 | agree |
| trip_delay ss_-40C_1.08V pre | curmon-figures.md | 92.64 | 92.6389 | -0.0011 | 0.9264 | agree |
| trip_delay ff_125C_1.32V pre | curmon-figures.md | 104.4 | 104.407 | 0.007 | 1.044 | agree |
| trip_delay tt_27C_1.20V post | curmon-figures.md | 131 | 131.011 | 0.011 | 1.31 | agree |
| trip_delay ss_-40C_1.08V post | curmon-figures.md | 132 | 131.992 | -0.008 | 1.32 | agree |
| iq tt_27C_1.20V pre | curmon-figures.md | 11.33 | 11.326 | -0.004 | 0.1133 | agree |
| iq ss_-40C_1.08V pre | curmon-figures.md | 10.61 | 10.6062 | -0.0038 | 0.1061 | agree |
| iq ff_125C_1.32V pre | curmon-figures.md | 11.95 | 11.9475 | -0.0025 | 0.1195 | agree |
| iq tt_27C_1.20V post | curmon-figures.md | 11.3 | 11.2975 | -0.0025 | 0.113 | agree |
| iq ss_-40C_1.08V post | curmon-figures.md | 10.58 | 10.5841 | 0.0041 | 0.1058 | agree |
| deglitch tt_27C_1.20V pre | curmon-figures.md | 61.47 | 61.4688 | -0.0012 | 0.6147 | agree |
| deglitch ss_-40C_1.08V pre | curmon-figures.md | 40.69 | 40.6875 | -0.0025 | 0.4069 | agree |
| deglitch ff_125C_1.32V pre | curmon-figures.md | 78.97 | 78.9688 | -0.0012 | 0.7897 | agree |
| deglitch tt_27C_1.20V post | curmon-figures.md | 77.88 | 77.875 | -0.005 | 0.7788 | agree |
| deglitch ss_-40C_1.08V post | curmon-figures.md | 54.09 | 54.0859 | -0.0041 | 0.5409 | agree |
| pass_drop tt_27C_1.08V pre | curmon-figures.md | 32.54 | 32.5386 | -0.0014 | 0.3254 | agree |
| pass_drop ss_-40C_1.08V pre | curmon-figures.md | 38.05 | 38.0504 | 0.0004 | 0.3805 | agree |
| pass_drop tt_27C_1.08V post | curmon-figures.md | 40.69 | 40.6891 | -0.0009 | 0.4069 | agree |
| pass_drop ss_-40C_1.08V post | curmon-figures.md | 46.36 | 46.3565 | -0.0035 | 0.4636 | agree |
| startup_time tt_27C_1.20V_fast pre | curmon-figures.md | 0.483 | 0.4825 | -0.0005 | 0.00966 | agree |
| startup_time ss_-40C_1.08V_fast pre | curmon-figures.md | 0.682 | 0.6825 | 0.0005 | 0.01364 | agree |
| startup_time ff_125C_1.32V_fast pre | curmon-figures.md | 0.318 | 0.3175 | -0.0005 | 0.00636 | agree |
| startup_time tt_27C_1.20V_fast post | curmon-figures.md | 0.502 | 0.5025 | 0.0005 | 0.01004 | agree |
| set_immunity tt_27C_1.08V_load00_ALARM_p pre | curmon-figures.md | 10.29 | 10.3399 | 0.0499 | 0.1029 | agree |
| set_immunity tt_27C_1.08V_load97_ALARM_p pre | curmon-figures.md | 10.29 | 10.3399 | 0.0499 | 0.1029 | agree |
| set_immunity ss_-40C_1.08V_load00_ALARM_p pre | curmon-figures.md | 10.16 | 10.2177 | 0.0577 | 0.1016 | agree |
| set_immunity ss_-40C_1.08V_load97_ALARM_p pre | curmon-figures.md | 10.16 | 10.2177 | 0.0577 | 0.1016 | agree |
| set_immunity ff_125C_1.32V_load00_ALARM_p pre | curmon-figures.md | 8.281 | 8.32903 | 0.04803 | 0.1 | agree |
| set_immunity ff_125C_1.32V_load97_ALARM_p pre | curmon-figures.md | 8.281 | 8.32903 | 0.04803 | 0.1 | agree |
| set_immunity ss_125C_1.08V_load00_ALARM_p pre | curmon-figures.md | 10.7 | 10.7488 | 0.0488 | 0.107 | agree |
| set_immunity tt_27C_1.08V_load97_ALARM_p post | curmon-figures.md | 8.473 | 8.50852 | 0.03552 | 0.1 | agree |
| qcrit_10mA tt_27C_1.20V_ALARM_p pre | curmon-figures.md | 142 | 141 | -1 | 2 | agree |
| qcrit_10mA ss_-40C_1.08V_ALARM_p pre | curmon-figures.md | 125 | 124 | -1 | 2 | agree |
| qcrit_trip97 tt_27C_1.20V_IREF_p pre | curmon-figures.md | 104 | 103 | -1 | 2 | agree |
| qcrit_trip97 ss_-40C_1.08V_ALARM_p pre | curmon-figures.md | 125 | 124 | -1 | 2 | agree |
| qcrit_trip97 fs_125C_1.32V_IREF_p pre | curmon-figures.md | 94 | 93 | -1 | 2 | agree |
| qcrit_10mA tt_27C_1.20V_ALARM_p post | curmon-figures.md | 173 | 172 | -1 | 2 | agree |
| trip_threshold fs_125C_1.32V post | curmon-figures.md | 17.8 | 17.802 | 0.002 | 0.178 | agree |
| trip_delay fs_125C_1.32V post | curmon-figures.md | 145.8 | 145.848 | 0.048 | 1.458 | agree |
| pass_drop sf_-40C_1.08V post | curmon-figures.md | 48.63 | 48.6309 | 0.0009 | 0.4863 | agree |
| iq fs_125C_1.32V pre | curmon-figures.md | 12.01 | 12.0099 | -0.0001 | 0.1201 | agree |
| deglitch sf_-40C_1.08V pre | curmon-figures.md | 37.68 | 37.6797 | -0.0003 | 0.3768 | agree |
| startup_time sf_-40C_1.08V_fast post | curmon-figures.md | 0.732 | 0.732191 | 0.000191 | 0.01464 | agree |
| curmon.md trip_threshold min <= typ <= max | curmon.md Characteristics | 17.8 / 18.88 / 23.23 | - | - | - | agree |
| curmon.md trip_threshold independent figures inside min..max | curmon.md Characteristics | 17.8 .. 23.23 | 17.802 .. 20.6019 (6) | - | - | agree |
| curmon.md trip_threshold typ (tt_27C_1.20V post) | curmon.md Characteristics | 18.88 | 18.8789 | -0.0011 | 0.1888 | agree |
| curmon.md trip_delay min <= typ <= max | curmon.md Characteristics | 85.7 / 131 / 145.8 | - | - | - | agree |
| curmon.md trip_delay independent figures inside min..max | curmon.md Characteristics | 85.7 .. 145.8 | 92.6389 .. 145.848 (6) | - | - | agree |
| curmon.md trip_delay typ (tt_27C_1.20V post) | curmon.md Characteristics | 131 | 131.011 | 0.011 | 1.31 | agree |
| curmon.md trip_delay pre-layout worst no kinder than the independent figures | curmon.md Specification | 107.4 | 104.407 | - | 1.074 | agree |
| curmon.md trip_delay post-layout worst no kinder than the independent figures | curmon.md Specification | 145.8 | 145.848 | - | 1.458 | agree |
| curmon.md pass_drop min <= typ <= max | curmon.md Characteristics | 25.9 / 40.69 / 48.63 | - | - | - | agree |
| curmon.md pass_drop independent figures inside min..max | curmon.md Characteristics | 25.9 .. 48.63 | 32.5386 .. 48.6309 (5) | - | - | agree |
| curmon.md pass_drop typ (tt_27C_1.08V post) | curmon.md Characteristics | 40.69 | 40.6891 | -0.0009 | 0.4069 | agree |
| curmon.md pass_drop pre-layout worst no kinder than the independent figures | curmon.md Specification | 40.25 | 38.0504 | - | 0.4025 | agree |
| curmon.md pass_drop post-layout worst no kinder than the independent figures | curmon.md Specification | 48.63 | 48.6309 | - | 0.4863 | agree |
| curmon.md iq min <= typ <= max | curmon.md Characteristics | 10.51 / 11.33 / 12.01 | - | - | - | agree |
| curmon.md iq independent figures inside min..max | curmon.md Characteristics | 10.51 .. 12.01 | 10.5841 .. 12.0099 (6) | - | - | agree |
| curmon.md iq typ (tt_27C_1.20V pre) | curmon.md Characteristics | 11.33 | 11.326 | -0.004 | 0.1133 | agree |
| curmon.md iq pre-layout worst no kinder than the independent figures | curmon.md Specification | 12.01 | 12.0099 | - | 0.1201 | agree |
| curmon.md iq post-layout worst no kinder than the independent figures | curmon.md Specification | 11.98 | 11.2975 | - | 0.1198 | agree |
| curmon.md deglitch min <= typ <= max | curmon.md Characteristics | 37.68 / 61.47 / 107.4 | - | - | - | agree |
| curmon.md deglitch independent figures inside min..max | curmon.md Characteristics | 37.68 .. 107.4 | 37.6797 .. 78.9688 (6) | - | - | agree |
| curmon.md deglitch typ (tt_27C_1.20V pre) | curmon.md Characteristics | 61.47 | 61.4688 | -0.0012 | 0.6147 | agree |
| curmon.md deglitch pre-layout worst no kinder than the independent figures | curmon.md Specification | 37.68 | 37.6797 | - | 0.3768 | agree |
| curmon.md deglitch post-layout worst no kinder than the independent figures | curmon.md Specification | 47.25 | 54.0859 | - | 0.4725 | agree |
| curmon.md startup_time min <= typ <= max | curmon.md Characteristics | 0 / 0.502 / 0.732 | - | - | - | agree |
| curmon.md startup_time independent figures inside min..max | curmon.md Characteristics | 0 .. 0.732 | 0.3175 .. 0.732191 (5) | - | - | agree |
| curmon.md startup_time typ (tt_27C_1.20V_fast post) | curmon.md Characteristics | 0.502 | 0.5025 | 0.0005 | 0.01004 | agree |
| curmon.md startup_time pre-layout worst no kinder than the independent figures | curmon.md Specification | 0.698 | 0.6825 | - | 0.01396 | agree |
| curmon.md startup_time post-layout worst no kinder than the independent figures | curmon.md Specification | 0.732 | 0.732191 | - | 0.01464 | agree |
| curmon.md set_immunity min <= typ <= max | curmon.md Characteristics | 0 / 10.29 / 10.7 | - | - | - | agree |
| curmon.md set_immunity independent figures inside min..max | curmon.md Characteristics | 0 .. 10.7 | 8.32903 .. 10.7488 (8) | - | - | agree |
| curmon.md set_immunity typ (tt_27C_1.08V_load00_ALARM_p pre) | curmon.md Characteristics | 10.29 | 10.3399 | 0.0499 | 0.1029 | agree |
| curmon.md set_immunity pre-layout worst no kinder than the independent figures | curmon.md Specification | 10.7 | 10.7488 | - | 0.107 | agree |
| curmon.md set_immunity post-layout worst no kinder than the independent figures | curmon.md Specification | 8.473 | 8.50852 | - | 0.1 | agree |
| curmon.md qcrit_10mA min <= typ <= max | curmon.md Characteristics | 125 / 142 / 512 | - | - | - | agree |
| curmon.md qcrit_10mA independent figures inside min..max | curmon.md Characteristics | 125 .. 512 | 124 .. 172 (3) | - | - | agree |
| curmon.md qcrit_10mA typ (tt_27C_1.20V_ALARM_p pre) | curmon.md Characteristics | 142 | 141 | -1 | 2 | agree |
| curmon.md qcrit_10mA pre-layout worst no kinder than the independent figures | curmon.md Specification | 125 | 124 | - | 2 | agree |
| curmon.md qcrit_10mA post-layout worst no kinder than the independent figures | curmon.md Specification | 153 | 172 | - | 2 | agree |
| curmon.md qcrit_trip97 min <= typ <= max | curmon.md Characteristics | 94 / 104 / 512 | - | - | - | agree |
| curmon.md qcrit_trip97 independent figures inside min..max | curmon.md Characteristics | 94 .. 512 | 93 .. 124 (3) | - | - | agree |
| curmon.md qcrit_trip97 typ (tt_27C_1.20V_IREF_p pre) | curmon.md Characteristics | 104 | 103 | -1 | 2 | agree |
| curmon.md qcrit_trip97 pre-layout worst no kinder than the independent figures | curmon.md Specification | 94 | 93 | - | 2 | agree |
| curmon.md opening paragraph: 18.88 mA | curmon.md opening paragraph | 18.88 | 18.88 | - | - | agree |
| curmon.md opening paragraph: 17.8 mA | curmon.md opening paragraph | 17.8 | 17.8 | - | - | agree |
| curmon.md opening paragraph: 23.23 mA | curmon.md opening paragraph | 23.23 | 23.23 | - | - | agree |
| curmon.md opening paragraph: 145.8 ns | curmon.md opening paragraph | 145.8 | 145.8 | - | - | agree |
| curmon.md opening paragraph: 37.68 ns | curmon.md opening paragraph | 37.68 | 37.68 | - | - | agree |
| curmon.md opening paragraph: 48.63 mV | curmon.md opening paragraph | 48.63 | 48.63 | - | - | agree |
| curmon.md opening paragraph: 11.33 uA | curmon.md opening paragraph | 11.33 | 11.33 | - | - | agree |
| curmon.md opening paragraph: 12.01 uA | curmon.md opening paragraph | 12.01 | 12.01 | - | - | agree |
| curmon.md opening paragraph: 0.01308 mm2 | curmon.md opening paragraph | 0.01308 | 0.01308 | - | - | agree |
| curmon.md opening paragraph: 10.7 %VDD | curmon.md opening paragraph | 10.7 | 10.7 | - | - | agree |
| curmon.md opening paragraph: 125 fC | curmon.md opening paragraph | 125 | 125 | - | - | agree |
| curmon.md opening paragraph: 94 fC | curmon.md opening paragraph | 94 | 94 | - | - | agree |
