# Reduced R+C netlist against the full R+C netlist

Written for tests/t_datasheet.tcl (figures chosen, not measured) on 2026-11-30: its drop is another netlist's (56.27 mV against this folder's 49.1), and this folder has no post-layout delay. Full: curmon.pex.spice (2 R, 2 C, 2 MOS); reduced: curmon.red.spice (912 R, 376 C, 780 MOS).

| figure | condition | full R+C | reduced | difference | tolerance | verdict | full s | reduced s |
|---|---|---|---|---|---|---|---|---|
| trip_threshold | tt_27C_1.20V | 19.9500 | 19.9500 | +0.0000 mA | 0.1 mA | PASS | 1.0 | 1.0 |
| pass_drop | tt_27C_1.08V | 56.2721 | 56.2707 | -0.0014 mV | 0.5 mV | PASS | 1.0 | 1.0 |
| trip_delay | tt_27C_1.20V | 139.6810 | 139.6190 | -0.0444 % | 2 % | PASS | 1.0 | 1.0 |
