# make macro: curmon as a hard macro in a routed chip

Written by flow/macro.tcl from the librelane run RUN_20261217_005423 (2026-12-17 00:56 UTC).
Top: macro/curmon_chip.v (curmon's asynchronous ALARM through a two-flop synchronizer into a sticky register),
curmon from cells/curmon.lef (in a copy whose supply pins are USE SIGNAL: no power-grid strap can reach them, see flow/macro.tcl; they are routed as wires to chip pins), the GDS Magic writes (make gds) and cells/curmon*.lib; sky130_fd_sc_hd around it.

librelane exit: 0; wall time 1.9 min on 2 core(s) (machine load average 9.30 at the end: a shared machine).
LVS compares the chip's connectivity with curmon as a black box on both sides (its abstract view); curmon itself is LVS-clean in make signoff.

| figure | value |
|---|---:|
| Magic DRC errors (sky130A full deck) (`magic__drc_error__count`) | 0 |
| KLayout DRC errors (`klayout__drc_error__count`) | 0 |
| netgen LVS errors (`design__lvs_error__count`) | 0 |
| detailed-router DRC errors (`route__drc_errors`) | 0 |
| antenna-violating nets (`antenna__violating__nets`) | 0 |
| instances (`design__instance__count`) | 1160 |
| die area (um2) (`design__die__area`) | 38190 |
| worst setup slack (ns) (`timing__setup__ws`) | 14.209902101641143 |
| worst hold slack (ns) (`timing__hold__ws`) | 0.1384045417448865 |

Verdict: routed, DRC and LVS clean.

## Constraints (spec/macro.tsv; its reasons are there)

| constraint | value | unit |
|---|---|---|
| clock_port | clk |  |
| clock_period | 20 | ns |
| clock_uncertainty | 0.25 | ns |
| clock_transition | 0.15 | ns |
| input_delay | 20 | %period |
| output_delay | 20 | %period |
| input_ports | rst_n clear |  |
| output_ports | alarm_sync alarm_seen |  |
| derate_early | 0.95 | factor |
| derate_late | 1.05 | factor |
| driving_cell | sky130_fd_sc_hd__inv_2/Y |  |
| clock_driving_cell | sky130_fd_sc_hd__inv_2/Y |  |
| output_load | 0.033442 | pF |
| max_fanout | 10 | loads |
| max_transition | 0.75 | ns |
| max_capacitance | 0.2 | pF |

| librelane STA corner | curmon Liberty | its operating point | RC corner | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|---|---|---|
| nom_tt_025C_1v80 | cells/curmon.lib | tt 27 C 1.2 V | nom | 14.956 | 0.370 |
| min_tt_025C_1v80 | cells/curmon.lib | tt 27 C 1.2 V | min | 14.960 | 0.368 |
| max_tt_025C_1v80 | cells/curmon.lib | tt 27 C 1.2 V | max | 14.952 | 0.372 |
| nom_ss_100C_1v60 | cells/curmon_ss.lib | ss -40 C 1.08 V | nom | 14.216 | 0.994 |
| min_ss_100C_1v60 | cells/curmon_ss.lib | ss -40 C 1.08 V | min | 14.221 | 0.990 |
| max_ss_100C_1v60 | cells/curmon_ss.lib | ss -40 C 1.08 V | max | 14.210 | 0.997 |
| nom_ff_n40C_1v95 | cells/curmon_ff.lib | ff 125 C 1.32 V | nom | 15.228 | 0.140 |
| min_ff_n40C_1v95 | cells/curmon_ff.lib | ff 125 C 1.32 V | min | 15.230 | 0.138 |
| max_ff_n40C_1v95 | cells/curmon_ff.lib | ff 125 C 1.32 V | max | 15.225 | 0.141 |

## Step times

| step | s |
|---|---:|
| 01-verilator-lint | 0.7 |
| 02-checker-linttimingconstructs | 0.0 |
| 03-checker-linterrors | 0.0 |
| 04-checker-lintwarnings | 0.0 |
| 05-yosys-jsonheader | 0.6 |
| 06-yosys-synthesis | 1.3 |
| 07-checker-yosysunmappedcells | 0.0 |
| 08-checker-yosyssynthchecks | 0.0 |
| 09-checker-netlistassignstatements | 0.0 |
| 10-openroad-checksdcfiles | 0.0 |
| 11-openroad-checkmacroinstances | 0.7 |
| 12-openroad-staprepnr | 1.0 |
| 13-openroad-floorplan | 1.2 |
| 14-openroad-dumprcvalues | 0.7 |
| 15-odb-checkmacroantennaproperties | 0.8 |
| 16-odb-setpowerconnections | 0.8 |
| 17-odb-manualmacroplacement | 0.7 |
| 18-openroad-cutrows | 0.6 |
| 19-openroad-tapendcapinsertion | 0.6 |
| 20-odb-addpdnobstructions | 0.0 |
| 21-openroad-generatepdn | 0.8 |
| 22-odb-removepdnobstructions | 0.0 |
| 23-odb-addroutingobstructions | 0.0 |
| 24-openroad-globalplacementskipio | 0.9 |
| 25-openroad-ioplacement | 0.8 |
| 26-odb-customioplacement | 0.0 |
| 27-odb-applydeftemplate | 0.0 |
| 28-openroad-globalplacement | 1.0 |
| 29-odb-writeverilogheader | 0.8 |
| 30-checker-powergridviolations | 0.0 |
| 31-openroad-stamidpnr | 0.7 |
| 32-openroad-repairdesignpostgpl | 5.5 |
| 33-odb-manualglobalplacement | 0.0 |
| 34-openroad-detailedplacement | 0.7 |
| 35-openroad-cts | 32.4 |
| 36-openroad-stamidpnr-1 | 0.6 |
| 37-openroad-resizertimingpostcts | 4.6 |
| 38-openroad-stamidpnr-2 | 0.6 |
| 39-openroad-globalrouting | 0.8 |
| 40-openroad-checkantennas | 0.9 |
| 41-odb-diodesonports | 0.0 |
| 42-openroad-repairantennas | 2.4 |
| 43-openroad-stamidpnr-3 | 1.3 |
| 44-openroad-detailedrouting | 5.6 |
| 45-odb-removeroutingobstructions | 0.0 |
| 46-openroad-checkantennas-1 | 0.6 |
| 47-checker-trdrc | 0.0 |
| 48-odb-reportdisconnectedpins | 0.8 |
| 49-checker-disconnectedpins | 0.0 |
| 50-odb-reportwirelength | 0.8 |
| 51-checker-wirelength | 0.0 |
| 52-openroad-fillinsertion | 1.0 |
| 53-odb-cellfrequencytables | 1.8 |
| 54-openroad-rcx | 0.5 |
| 55-openroad-stapostpnr | 7.3 |
| 56-openroad-irdropreport | 1.0 |
| 57-magic-streamout | 4.0 |
| 58-klayout-streamout | 0.6 |
| 59-klayout-render | 0.6 |
| 60-magic-writelef | 3.9 |
| 61-odb-checkdesignantennaproperties | 1.1 |
| 62-klayout-xor | 4.1 |
| 63-checker-xor | 0.0 |
| 64-magic-drc | 3.6 |
| 65-klayout-drc | 10.1 |
| 66-checker-magicdrc | 0.0 |
| 67-checker-klayoutdrc | 0.0 |
| 68-magic-spiceextraction | 2.0 |
| 69-checker-illegaloverlap | 0.0 |
| 70-netgen-lvs | 0.8 |
| 71-checker-lvs | 0.0 |
| 72-checker-setupviolations | 0.0 |
| 73-checker-holdviolations | 0.0 |
| 74-checker-maxslewviolations | 0.0 |
| 75-checker-maxcapviolations | 0.0 |
| 76-misc-reportmanufacturability | 0.0 |
| total of the steps | 115.0 |
