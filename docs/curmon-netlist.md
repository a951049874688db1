# curmon: the schematic netlist contract (for layout and LVS)

Source of truth: `irc::curmon_circuit` in `tcl/irradcell/block.tcl`;
`irc::curmon_views {} DIR` writes `curmon.spice` (self-contained: `mnb`, `mpc`
subckts first), `curmon.sch`, `curmon.sym`. `irc::curmon_flat` returns the flat
table below as data. LVS is netgen flat (our own subcells `mnb`/`mpc` flatten).

**Pins, in .subckt order:** `VDD_IN VDD_OUT VSS IREF ALARM`
(IREF: 10 uA ±3 % sunk into the pin from outside; ALARM: output, high = over-current).

**Internal nets:** `REP` (replica drain, "B"), `CG` (comparator common gate),
`CMP` (comparator output), `CN`, `CB` (inverter outputs), `X` (deglitch node),
`XS` (integrator sink node), `<pair>/MID` (mid node of every redundant pair).

W is the TOTAL width of one device (all fingers). m = parallel copies
(the pass is written `W=1.2 nf=1 m=2000 mult=2000`; netgen merges parallel
fingers, so 2000 extracted w=1.2 devices match it).

## Flat device list (48 MOS instances, the pass with m=2000, + 2 MIM caps)

| role | inst (flat) | device | W (um) | L (um) | nf | m | d g s b |
|---|---|---|---|---|---|---|---|
| pass | MP | pfet_01v8_lvt | 1.2 | 0.35 | 1 | 2000 | VDD_OUT VSS VDD_IN VDD_IN |
| replica | MR | pfet_01v8_lvt | 1.2 | 0.35 | 1 | 1 | REP VSS VDD_IN VDD_IN |
| replica dummy, left (off) | MRDL | pfet_01v8_lvt | 1.2 | 0.35 | 1 | 1 | VDD_OUT VDD_IN VDD_IN VDD_IN |
| replica dummy, right (off) | MRDR | pfet_01v8_lvt | 1.2 | 0.35 | 1 | 1 | REP VDD_IN VDD_OUT VDD_IN |
| IREF diode, 5 pairs | XBD1..5/MA, /MB | nfet_01v8_lvt | 4 | 4 | 1 | 1 | MA: MID IREF VSS VSS; MB: IREF IREF MID VSS |
| replica sink, 4 pairs | XBR1..4 | nfet_01v8_lvt | 4 | 4 | 1 | 1 | MA: MID IREF VSS VSS; MB: REP IREF MID VSS |
| Ib of MA, 1 pair | XBA | nfet_01v8_lvt | 4 | 4 | 1 | 1 | MA: MID IREF VSS VSS; MB: CG IREF MID VSS |
| Ib of MB, 1 pair | XBB | nfet_01v8_lvt | 4 | 4 | 1 | 1 | MA: MID IREF VSS VSS; MB: CMP IREF MID VSS |
| I_dg, 1 pair | XBI | nfet_01v8_lvt | 4 | 4 | 1 | 1 | MA: MID IREF VSS VSS; MB: XS IREF MID VSS |
| bias dummies, 2 pairs | XBX1..2 | nfet_01v8_lvt | 4 | 4 | 1 | 1 | MA: MID VSS VSS VSS; MB: VSS VSS MID VSS |
| comparator MA (diode), pair | XCA | pfet_01v8_lvt | 40 | 2 | 1 | 1 | MA: MID CG VDD_OUT VDD_OUT; MB: CG CG MID VDD_OUT |
| comparator MB, pair | XCB | pfet_01v8_lvt | 40 | 2 | 1 | 1 | MA: MID CG REP REP; MB: CMP CG MID REP |
| dummy in MA's n-well, pair | XCAD | pfet_01v8_lvt | 40 | 2 | 1 | 1 | every terminal VDD_OUT (MID own) |
| dummy in MB's n-well, pair | XCBD | pfet_01v8_lvt | 40 | 2 | 1 | 1 | every terminal REP (MID own) |
| INVa n | MNA | nfet_01v8_lvt | 0.84 | 0.5 | 1 | 1 | CN CMP VSS VSS |
| INVa p | MPA | pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | CN CMP VDD_IN VDD_IN |
| INVb n | MNB | nfet_01v8_lvt | 0.84 | 0.5 | 1 | 1 | CB CN VSS VSS |
| INVb p | MPB | pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | CB CN VDD_IN VDD_IN |
| integrator switch | MSW | nfet_01v8_lvt | 0.42 | 0.5 | 1 | 1 | X CB XS VSS |
| X restore | MPX | pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | X CB VDD_IN VDD_IN |
| INVo n | MNO | nfet_01v8_lvt | 0.84 | 0.5 | 1 | 1 | ALARM X VSS VSS |
| INVo p | MPO | pfet_01v8_lvt | 0.42 | 1 | 1 | 1 | ALARM X VDD_IN VDD_IN |
| C_dg (~130 fF) | CDG | cap_mim_m3_1 | 8 | 8 | - | 1 | c0 (capm, top) = X, c1 (met3, bottom) = VDD_IN |
| C_out (~100 fF) | COUT | cap_mim_m3_1 | 7 | 7 | - | 1 | c0 (capm, top) = ALARM, c1 (met3, bottom) = VSS |

Pair = two series devices, shared gate: `MA` from S to `MID`, `MB` from `MID` to D
(`irc::pair_circuit`); pair pins D G S B. Cell names: `mnb` = n pair W=4 L=4,
`mpc` = p pair W=40 L=2 (per device). The comparator pairs' bulk is their own
source (each pair in its own n-well: MA's well = VDD_OUT, MB's well = REP).

MIM line, as both ext2spice (`device csubcircuit ... *mimcap *m3`: capm
terminal first) and the kit symbol's lvs_format (pins c0 c1) emit it:
`XCDG X VDD_IN sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1`.

Replica placement (analysis): the replica finger sits in the pass array's centre
row, so the row reads `... VDD_IN |MP| VDD_OUT |MRDL| VDD_IN |MR| REP |MRDR| VDD_OUT |MP| VDD_IN ...`
(continuous diffusion, shared strips; dummies gated off by VDD_IN). Kelvin: REP's
reference is the replica's own source strip on the pass source bus at the array
centre; VDD_OUT as seen by XCA (MA's source/well) should be taken on the pass drain
bus inside the array, not at the VDD_OUT pin.

## Changes and reasons
- (first version) sizes exactly as docs/hand-analysis.md "Recommended architecture and sizes".
  C_dg's second plate goes to VDD_IN rather than VSS: X then starts at the supply at
  power-up instead of 0 V, so ALARM cannot pulse high during start-up.
- Logic nfets L 0.15 -> 0.5 (MNA, MNB, MNO W 0.42 -> 0.84; MSW 0.42/0.5) and INVo's
  pfet L 0.35 -> 1. Reason: the startup bench (full form) found ALARM at 49 % of VDD
  during a 100 us power-up in the fs corner: nfet_01v8_lvt at L = 0.15 has a much
  higher threshold (reverse short-channel effect), so up to VDD ~ 0.65 V the on-nfet
  of INVo lost to its off-pfet's leakage and ALARM followed the supply. With the
  longer nfets the inverters hold their state from VDD ~ 0.35-0.45 V. The
  architecture (and every analog size) is unchanged.

## Benches on this netlist (issue 6)
`make bench B=drop|trip|delay|deglitch|startup|iq|set|mc [FULL=1]`; shared helpers in
`bench/curmon_lib.tcl`. Every bench simulates `IRC_NETLIST=path` when set (any .spice
defining `.subckt curmon` with the five pins above, e.g. the R+C extraction), else
the schematic netlist written fresh by `irc::curmon_views` into `build/bench/curmon_sch/`.
MOS lines without `ad=` get the kit symbols' junction geometry (as xschem's
simulation netlist does), so schematic drains carry junction capacitance.
The SET bench flattens whichever netlist it is given and strikes every MOS drain.
- C_dg 10x10 -> 8x8 um (lead, after extraction): the R+C extracted trip delay was
  203 ns at fs 125 C 1.32 V (limit 200 ns) while the deglitch had 56 ns above its
  27 ns limit. With 8x8 the schematic delay is 99..121 ns and the deglitch 66..78 ns
  (short form); post-layout delay 133..150 ns (tt, ss -40 C 1.08 V, ff 125 C 1.32 V).
