# Reduced R+C netlist against the full R+C netlist

Written for tests/t_datasheet.tcl (figures chosen, not measured): its reduced figures agree with this folder's post-layout ones within the pexcheck tolerances. Full: curmon.pex.spice (1 R, 1 C, 1 MOS); reduced: curmon.red.spice (1 R, 1 C, 1 MOS).

| figure | condition | full R+C | reduced | difference | tolerance | verdict | full s | reduced s |
|---|---|---|---|---|---|---|---|---|
| trip_threshold | tt_27C_1.20V | 19.9500 | 19.9500 | +0.0000 mA | 0.1 mA | PASS | 1.0 | 1.0 |
| pass_drop | tt_27C_1.08V | 49.3000 | 49.3000 | +0.0000 mV | 0.5 mV | PASS | 1.0 | 1.0 |
