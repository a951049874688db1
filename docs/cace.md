# curmon and mir4 in CACE

Written by `tclsh flow/cace_compare.tcl -doc` after `make cace` (2026-12-17 05:03 UTC); CACE's run times in build/cace/times.txt.

## CACE Summary for mir4

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| ratio_err_typ        | ngspice              | ratio_err_typ        |               ​ |          ​ |            ​ |          ​ |          2 % |    0.098 % |   Pass ✅    |
| ratio_err_mc         | ngspice              | ratio_err_mc         |               ​ |          ​ |            ​ |          ​ |          5 % |    3.169 % |   Pass ✅    |
| compliance_shift     | ngspice              | compliance_shift     |               ​ |          ​ |            ​ |          ​ |          3 % |    2.607 % |   Pass ✅    |
| Magic DRC            | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| Netgen LVS           | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          0 |   Pass ✅    |
| Magic area           | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |          any | 1379.638 µm² |   Pass ✅    |

## CACE Summary for mir4

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| ratio_err_typ        | ngspice              | ratio_err_typ        |               ​ |          ​ |            ​ |          ​ |          2 % |    0.098 % |   Pass ✅    |
| ratio_err_mc         | ngspice              | ratio_err_mc         |               ​ |          ​ |            ​ |          ​ |          5 % |    2.448 % |   Pass ✅    |
| compliance_shift     | ngspice              | compliance_shift     |               ​ |          ​ |            ​ |          ​ |          3 % |    2.606 % |   Pass ✅    |
| Magic DRC            | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| Netgen LVS           | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| Magic area           | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |          any |          ​ |   Skip 🟧    |

## CACE Summary for curmon

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| pass_drop            | ngspice              | pass_drop            |               ​ |          ​ |            ​ |          ​ |        60 mV |  42.245 mV |   Pass ✅    |
| trip_threshold       | ngspice              | trip_threshold       |           15 mA |  19.281 mA |            ​ |          ​ |        25 mA |  20.563 mA |   Pass ✅    |
| trip_delay           | ngspice              | trip_delay           |               ​ |          ​ |            ​ |          ​ |       200 ns | 104.869 ns |   Pass ✅    |
| deglitch             | ngspice              | deglitch             |           27 ns |  37.406 ns |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| iq                   | ngspice              | iq                   |               ​ |          ​ |            ​ |          ​ |        15 µA |  11.949 µA |   Pass ✅    |
| set_immunity         | ngspice              | set_immunity         |               ​ |          ​ |            ​ |          ​ |      50 %VDD | 10.468 %VDD |   Pass ✅    |
| Magic DRC            | magic_drc            | drc_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| Netgen LVS           | netgen_lvs           | lvs_errors           |               ​ |          ​ |            ​ |          ​ |            0 |          ​ |   Skip 🟧    |
| Magic area           | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    0.015 mm² |          ​ |   Skip 🟧    |

## CACE run times (newest passing run of each)

| design | netlist source | form | s | jobs | when |
|---|---|---|---:|---:|---|
| curmon | schematic | ci | 21 | 2 | 2026-12-17T05:02:57Z |
| mir4 | schematic | full | 69 | 2 | 2026-12-17T05:02:05Z |
| curmon | schematic | full | 982 | 1 | 2026-12-17T03:43:17Z |
| mir4 | rcx | full | 121 | 2 | 2026-12-17T04:07:08Z |

Cores pinned with taskset, as many as the jobs column, on a machine shared with other work.

## Notes

- pass_drop: CACE is 1.92..1.99 mV above our bench on every condition compared (1.93 mV at tt 27 C 1.08 V), inside the row's stated tolerance of 3 mV, which is set for it (flow/cace_compare.tcl cmp::tol). Cause, measured: xschem's simulation netlist carries the kit symbols' nrd = nrs = 0.29/W diffusion squares on every device, our bench's netlist (bench/curmon_lib.tcl cmb::dut) adds ad/as/pd/ps but no nrd/nrs; the bench's tt 27 C deck with nrd = nrs = 0.29/1.4 added on the pass device gives 34.4694 mV, CACE's figure to the digit (ours 32.5386). Both are far below the 60 mV limit; the post-layout figure (R+C extraction) is the sign-off one.
- trip_delay: CACE is 0.6..2.5 ns below ours, inside the tolerance; the same cause, measured at tt 27 C 1.2 V: 92.09 against 93.83 ns, and the delay deck with nrd = nrs = 0.29/W on every device gives 92.0929 ns, CACE's figure. deglitch: 0.3..2.5 ns below ours, inside its tolerance (not traced; likely the same).
- CI (tests/t_cace.tcl, make test): curmon's CI form (flow/cace_yaml.tcl -form ci, flow/cace.tcl -form ci: trip_threshold and trip_delay at tt 27 C 1.2 V, pass_drop at tt 27 C 1.08 V; runs under build/cace/curmon/ci/) on the schematic, held to the benches' figures of the same run: 10..21 s of CACE on 2 cores (13..21 s on one); mir4's three rows likewise.
- curmon on CACE's extracted layout: CACE's pex is C-only (no metal resistance); SET is not run there (its extraction renames curmon's internal nets); only the benches' short-form PVT points are run (FORM=short). On today's layout that run fails (2026-12-17, 2 cores, 3144 s): CACE's pex netlist holds 30 negative capacitances (C126 VDD_OUT VSS -92.7 fF, down to -95.6 fF) and a node ngspice calls singular (x1.xref/x1/xa3/a_462_0#); the operating point fails gmin and source stepping, so iq reads 298 uA at tt and -77..-118 uA elsewhere; trip_delay at ss and sf -40 C 1.08 V stops with timestep too small 0.26..0.31 ns after the load step; deglitch at ss -40 C 1.08 V was stopped after 43 min. The rest passed: trip 19.28..20.83 mA, drop 38.1 and 40.3 mV, delay 136..154 ns, deglitch 50..118 ns. CACE wrote no datasheet for it, so no pex summary is above; our post-layout figures come from our own R+C extraction, not this netlist.

# CACE beside our benches

Written by flow/cace_compare.tcl (make cace). CACE column: CACE 2.13.0's figure of the
condition (its own netlist: xschem's of the schematic, or its own Magic extraction); ours: build/results/*.res
(pre-layout; post = our R+C extraction). Agreement: |CACE - ours| <= max(abs, rel x |ours|) per row (flow/cace_compare.tcl cmp::tol).

## mir4, CACE netlist source: schematic

12 CACE conditions have no figure of ours (our benches' short forms have fewer points; post-layout: only the results this build holds) and are left out.

| row | condition | CACE | ours | diff | tolerance | agree |
|---|---|---:|---:|---:|---:|---|
| compliance_shift | ss -40C 1.08V pre | 2.549 | 2.549 | -0.00012 | 0.0127 | yes |
| compliance_shift | ff -40C 1.08V pre | 2.606 | 2.607 | -0.00056 | 0.013 | yes |
| compliance_shift | tt 27C 1.08V pre | 2.203 | 2.203 | -0.00019 | 0.011 | yes |
| compliance_shift | ss 125C 1.08V pre | 2.013 | 2.013 | -0.0003 | 0.0101 | yes |
| compliance_shift | ff 125C 1.08V pre | 1.99 | 1.991 | -0.00061 | 0.01 | yes |
| ratio_err_mc | tt_mm 27C 1.2V 40 runs pre | 2.393 | 2.394 | -0.00103 | 0.0239 | yes |
| ratio_err_mc | ss_mm 27C 1.08V 40 runs pre | 2.448 | 2.449 | -0.00096 | 0.0245 | yes |
| ratio_err_typ | tt 27C 1.2V pre | 0.09847 | 0.098 | 0.000475 | 0.01 | yes |

## mir4, CACE netlist source: rcx

12 CACE conditions have no figure of ours (our benches' short forms have fewer points; post-layout: only the results this build holds) and are left out.

| row | condition | CACE | ours | diff | tolerance | agree |
|---|---|---:|---:|---:|---:|---|
| compliance_shift | ss -40C 1.08V post | 2.549 | 2.549 | -4e-5 | 0.0127 | yes |
| compliance_shift | ff -40C 1.08V post | 2.607 | 2.607 | -0.00048 | 0.013 | yes |
| compliance_shift | tt 27C 1.08V post | 2.203 | 2.203 | -0.00014 | 0.011 | yes |
| compliance_shift | ss 125C 1.08V post | 2.013 | 2.013 | -0.00033 | 0.0101 | yes |
| compliance_shift | ff 125C 1.08V post | 1.99 | 1.991 | -0.00063 | 0.01 | yes |
| ratio_err_mc | tt_mm 27C 1.2V 40 runs post | 2.875 | 2.872 | 0.0032 | 0.0287 | yes |
| ratio_err_mc | ss_mm 27C 1.08V 40 runs post | 3.169 | 3.166 | 0.00261 | 0.0317 | yes |
| ratio_err_typ | tt 27C 1.2V post | 0.09843 | 0.095 | 0.00343 | 0.01 | yes |

## curmon, CACE netlist source: schematic

179 CACE conditions have no figure of ours (our benches' short forms have fewer points; post-layout: only the results this build holds) and are left out.

| row | condition | CACE | ours | diff | tolerance | agree |
|---|---|---:|---:|---:|---:|---|
| deglitch | ss_-40C_1.08V | 40.41 | 40.69 | -0.273 | 2.5 | yes |
| deglitch | sf_-40C_1.08V | 37.41 | 37.68 | -0.273 | 2.5 | yes |
| deglitch | tt_27C_1.20V | 60.1 | 61.47 | -1.37 | 3.07 | yes |
| deglitch | ff_125C_1.32V | 76.51 | 78.97 | -2.46 | 3.95 | yes |
| deglitch | fs_125C_1.32V | 79.52 | 81.98 | -2.46 | 4.1 | yes |
| iq | ss_-40C_1.08V | 10.56 | 10.61 | -0.0442 | 0.212 | yes |
| iq | sf_-40C_1.08V | 10.49 | 10.53 | -0.0413 | 0.211 | yes |
| iq | tt_27C_1.20V | 11.27 | 11.33 | -0.0601 | 0.227 | yes |
| iq | ff_125C_1.32V | 11.88 | 11.95 | -0.0631 | 0.239 | yes |
| iq | fs_125C_1.32V | 11.95 | 12.01 | -0.0613 | 0.24 | yes |
| pass_drop | ff_-40C_1.08V | 27.82 | 25.9 | 1.92 | 3 | yes |
| pass_drop | sf_-40C_1.08V | 42.25 | 40.25 | 1.99 | 3 | yes |
| pass_drop | tt_27C_1.08V | 34.47 | 32.54 | 1.93 | 3 | yes |
| pass_drop | ss_125C_1.08V | 42.18 | 40.24 | 1.94 | 3 | yes |
| trip_delay | ss_-40C_1.08V | 91.92 | 92.64 | -0.715 | 4.63 | yes |
| trip_delay | sf_-40C_1.08V | 86.93 | 87.55 | -0.623 | 4.38 | yes |
| trip_delay | tt_27C_1.20V | 92.09 | 93.83 | -1.74 | 4.69 | yes |
| trip_delay | ff_125C_1.32V | 102.2 | 104.4 | -2.19 | 5.22 | yes |
| trip_delay | fs_125C_1.32V | 104.9 | 107.4 | -2.51 | 5.37 | yes |
| trip_threshold | ss_-40C_1.08V | 20.56 | 20.6 | -0.0384 | 0.412 | yes |
| trip_threshold | sf_-40C_1.08V | 20.44 | 20.48 | -0.0371 | 0.41 | yes |
| trip_threshold | tt_27C_1.20V | 20.2 | 20.2 | 0.0046 | 0.404 | yes |
| trip_threshold | ff_125C_1.32V | 19.48 | 19.39 | 0.0957 | 0.388 | yes |
| trip_threshold | fs_125C_1.32V | 19.28 | 19.16 | 0.12 | 0.383 | yes |

## curmon, CACE netlist source: pex

20 CACE conditions have no figure of ours (our benches' short forms have fewer points; post-layout: only the results this build holds) and are left out.

| row | condition | CACE | ours | diff | tolerance | agree |
|---|---|---:|---:|---:|---:|---|


