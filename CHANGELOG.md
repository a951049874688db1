# Changelog

The package version has one place, `tcl/irradcell/VERSION`; `package provide
irradcell`, `pkgIndex.tcl`, the header of every written `.spice` view and the
datasheet's header read it. A release is tagged `vX.Y` by `make release V=X.Y`
(see the README), only when the list of figures not yet met is empty.

## 0.2 (unreleased)

Not releasable yet: `make release V=0.2` refuses while `spec/unmet.tsv` lists
the brief's unbuilt features (issues 15, 16, 17).

- Every reported figure checked by an independent simulation (issue 25):
  `make xcheck` (in CI, `t_xcheck`) re-measures every Liberty entry type of the
  three views and the figures of every headline row (trip, delay, deglitch,
  drop, iq, start-up, SET on the worst drain at 0 and 97 % of the trip, Qcrit
  of the weakest drain) at typical, ss -40 C 1.08 V (FULL=1: also ff 125 C
  1.32 V) and each row's quoted worst, before and after layout, with
  hand-written ngspice decks (`xcheck/decks/`) that share only the DUT and
  the models, and holds each committed figure to it within a stated
  tolerance: 168 of 168 agree. A halved capacitance, swapped rise/fall
  measurements, min written as `max_transition` or a flipped sign planted in
  `flow/liberty.tcl`, and min/max swapped in `flow/datasheet.tcl`, each make
  it fail. The Liberty views' IREF capacitance was negative (AC on the
  sinking source): now +0.4622 / +0.3313 / +0.5466 pF from an AC current
  into the pin, ALARM's capacitance (0.209 pF) added, `flow/macro_lib.tcl`
  reads both from the views. The datasheet quotes the extreme over every
  stage and form with its condition (SET 10.7 %VDD, Qcrit 125 / 94 fC,
  deglitch 37.68 ns, all on the schematic), checks min <= typ <= max, names
  a typical figure's supply when it is not 1.20 V, and labels its pexcheck
  table by netlist (`make pexcheck` re-run: it now agrees with the sheet's
  post-layout figures). CACE holds curmon's trip, drop and delay to our
  benches in CI.

- Every gate fails just past its limit (issue 24): each spec row (both kits)
  one %.6g step past each limit FAILs and passes at it, the margin boundary
  PASSes and one step short is SHORT (`t_spec_edge`, `tests/cases/spec/edge.res`);
  the spec held to the brief's table copied into `tests/fixtures/` (`t_spec_brief`);
  Magic and KLayout DRC one grid step past poly.2 / met1.2 and SG13G2's Act.b
  flagged, at the rule clean (`t_drc_edge`, `t_sg13g2_drc_edge`); netgen's W/L
  tolerance from the kit's setup file, 1 nm either side (`t_lvs_tolerance`);
  the ring checks at their 2.00 um pitch and 0.005 um past it on both kits;
  every make target refuses `PDK=nokit` by name; `spec/macro.tsv` holds make
  macro's clock, I/O delays, derates and Liberty/RC corner pairs, and the SDC
  written from it; the release gate admits an unmet row only when
  `spec/unmet.tsv` shows it out of reach (analysis, three attempts, best
  figure); results name their run (`# run ID`) instead of being judged by
  file times.

- curmon hardened (issue 21). Two common-gate comparators with
  cross-coupled bias vote through two series deglitch switches, so no single
  struck node can raise ALARM; MIM caps on both comparator outputs; the IREF
  pin sinks 5 uA out of the replica through a pfet redundant-pair mirror that
  also feeds both nfet bias mirrors, so the replica's 10 uA carries the whole
  bias and iq counts the reference (11.9 uA worst, schematic); pass fingers
  1.4 um and the pass array's pin buses stitched on metal4/metal5 (drop after
  R+C extraction 48.6 mV at sf -40 C 1.08 V, was 58.8); area 0.0131 mm2.
- The margin rule: every row at least 10 % of its limit inside it at the
  worst condition after R+C extraction; `spec/check.tcl` prints SHORT, the
  list of figures not yet met holds every SHORT row (spec/README.md).
- SET row restated with its load (0..97 % of the die's own DC trip, the trip
  found first); the `qcrit` bench maps every drain's critical charge at 10 mA
  and at 97 % of the trip (rows `qcrit_10mA` >= 108 fC, `qcrit_trip97` >=
  54 fC), `docs/curmon-qcrit.md` beside the map before hardening.
- `make` runs the full form of every bench on the schematic (5 corners x 3
  temperatures x 3 supplies) and of drop, iq, trip and delay on the R+C
  netlist (`FORM=short` for CI's forms).
- Hand analysis of today's design (analysis/harden.tcl): current budget,
  trip vs the block's own bias, critical charge by node class; the
  architecture table generated from the circuit.
- Post-layout sign-off in minutes (issue 20): `flow/signoff.tcl pex` writes
  beside the full R+C netlist a reduced one (`lib/pexred.tcl`: TICER
  elimination of quick nodes, parallel merging, equipotential bins on the
  pass array's nets with bin-to-bin conductances fitted to a linear reference
  solve, the metal around every device outside the array kept, parallel
  fingers merged `m=k mult=k`), every parameter in `flow/pex_params.tcl` and
  stated in the datasheet. `PEX=1` benches and yield simulate it (`PEX=full`:
  the full one). `make pexcheck` holds it against the full netlist (trip
  0.1 mA, drop 0.5 mV, delay 2 %, typical and ss -40 C 1.08 V;
  docs/pexcheck.md); `tests/t_pexred.tcl` checks the reducer on a stored
  small case in CI. `make benchmark` times every stage and runs the old
  settings beside the new (docs/benchmark.md).

- Second kit, IHP SG13G2 (issue 17, first part): one switch `PDK=ihp-sg13g2`
  (`lib/kit.tcl`) on `make cells`, `signoff`, `faults`, `analysis` and the
  mirror benches. Hand analysis on the kit's PSP models
  (`docs/hand-analysis-sg13g2.md`, `spec/curmon_sg13g2.spec`): no
  low-threshold device exists there; the 1:4 mirror unit is a p pair
  (sg13_lv_pmos 1/4). mnp, mir4, mir4_ring and mpp drawn from
  `cells/recipe.tcl` with klayout.db and the kit's PCells, signed off with
  the kit's KLayout DRC and LVS decks, ring check and planted faults. curmon
  is not on SG13G2 yet.
- The native level shifter (issue 15, first part): `irc::shifter`, a source
  follower of `sky130_fd_pr__nfet_03v3_nvt` on a redundant-pair sink
  (nfet_01v8_lvt) in its own p-tap ring, four views; `cells/shifter`
  signed off alone (DRC 0 on Magic's full deck and KLayout's, LVS with sizes,
  ring check), a planted fault (the native device retyped to lvt, caught by
  LVS). The hand analysis grows a section (analysis/shifter.tcl): device
  facts, shift/gain/offset over corners, temperatures and supplies, the
  input stage and the headroom it gives. curmon_ls and its headroom figure
  are not built (spec/unmet.tsv). `irc::pair_geom` draws a single device in
  thick-oxide layers for it (keys strips, lyr, notap; pairs unchanged).
  `make signoff` extracts every cell before any DRC check (a full-style DRC
  check dropped the native devices from a later extraction); `make cells`
  writes curmon's LEF from curmon whatever the recipe built last.
- Enclosed-gate pair variants, an experiment (issue 16): `irc::pair ...
  -style enclosed ?-d D?` draws both devices as square gate rings, views
  carrying the W/L Magic extracts and each device's inner terminal;
  `make eltcheck` (inner/outer, which netgen cannot see); `make enclosed`
  (variants under build/enclosed, both DRC decks, LVS, W_eff against the ELT
  models and a sheet solution, the comparison bench, docs/enclosed-gate.md).
  Every enclosed variant fails Magic's poly.11: experimental, not in cells/.

- curmon where designers use it (issue 18): CACE datasheets
  `cace/mir4.yaml`, `cace/curmon.yaml` (cace_format 5.2, xschem templates),
  written from the spec and the benches and run by CACE itself (`make cace`,
  PyPI cace 2.13.0 in a venv; `t_cace` holds CACE's figures to our benches');
  Liberty views `cells/curmon*.lib` at tt/ss/ff measured by ngspice (`make
  liberty`); `make gds`; `make macro`, curmon as a hard macro in a routed chip
  through librelane 3.0.12, DRC and LVS clean (`docs/macro.md`); `xschemrc` at
  the top of the repository.
- One home for each piece of knowledge (issue 19): the flow library `lib/`
  (one ngspice runner with one `.spiceinit` and error pattern, one job pool,
  one spec/results reader, script options through irc::parseargs), one
  device-limit table and rule-derived pitches in `rules.tcl`, one cell
  emitter (`irc::emit`), MIM cap views in `views.tcl`, mnp/mpp sizes in
  `cells/units.tcl`; setsweep and the hand analysis split into computing and
  one report writer. Cells, decks and reports unchanged.

- One list of figures not yet met: `spec/unmet.tsv` (id, what, limit,
  measured or "not built", why, issue) and `spec/unmet.tcl`, which adds every
  spec row failing in `build/results/*.res` even when the file forgot it.
  `make test` prints it as one table at the end of every run, right before
  `N passed, N failed`.
- `spec/check.tcl` holds results against every `spec/*.spec` by default;
  `spec/lib.tcl` has the one reader of results files.
- The version comes from one place (`tcl/irradcell/VERSION`); the datasheet
  header carries it.
- Release gate: `make release V=x.y` (flow/release.tcl) tags only when V is
  the package version, the list is empty, the tree is clean and CI passed on
  the commit (`.ci/run` records passes); otherwise it refuses naming the rows.
- Checks able to fail: `make yield` exits 1 below the `yield_ci` row (not only
  the CI form; `SPEC=` judges with another table); the Verilog alarm model is
  held against fixed load profiles and ALARM windows written in its test, each
  shown to catch a wrong model; `t_kdrc` checks its fault was planted; no test
  skips silently when a tool or file is missing (a FAIL instead);
  `t_passarray`'s 5 s timing assertion removed (timing is a benchmark's).
- One argument parser: the SET procedures use `irc::parseargs` (kind `eng`
  with SPICE suffixes and physical ranges: `-q 27` coulombs, `-r 1e12`,
  `-t 1` s are refused with the range); errors echo values as typed.
- `irc::help` and `irc::CMD -help` print each command's options, defaults and
  ranges from the specs the commands check.
- Fixes: a second `make bench B=setsweep` no longer fails on its report folder
  and the short form says where it wrote; re-running `irc::pair -name X` while
  a loaded cell uses X is refused (it left X.mag stale); `irc::set_dexp`
  refuses nodes that do not exist inside an instance (INST.NODE and
  INST.SUB.NODE are checked against the instance's schematic);
  `irc::set_switch`/`irc::set_dexp` called twice on the same device or net
  replace the first element (the SPICE names collided); the one-cell make
  targets without `CELL=` stop with a message.
- README: how the package is found, `$IRRADCELL`, `CELLDIR=`, the example
  testbench, `cells/xschemrc` (the kit's xschemrc plus the project's symbols
  and package).

## 0.1

The first version, never tagged.

- The package `irradcell` for Magic 8.3 and xschem 3.4 on SKY130: `irc::pair`
  (the redundant pair, stacked or split), `irc::mirror` (ratios, ABBA and other
  centroid patterns, dummies, rows), `irc::ring` (p-tap/n-tap rings),
  `irc::passarray`, `irc::mimcap`, `irc::lgate`, and `irc::block curmon`, the
  supply-current monitor laid out whole. Each call writes `.mag`, `.sch`,
  `.sym` and `.spice`, or nothing on bad input.
- SET methods: `irc::set_switch` and `irc::set_dexp` on an open xschem
  testbench, and their netlist-level forms for the benches.
- Sign-off: Magic full-style DRC, extraction and netgen LVS against both the
  schematic and the SPICE view, R+C extraction, the Tcl ring check, KLayout DRC
  as a second opinion, planted faults (`make faults`).
- Specification table `spec/curmon.spec` fixed at the first milestone from the
  hand analysis (`make analysis`); benches for ratio, compliance, drop, trip,
  delay, deglitch, SET, SET sweep, start-up, quiescent current and area, before
  and after layout; Monte Carlo yield at 1.08 V (40 runs in CI, 500 by
  `make yield`).
- LEF, the behavioural Verilog model of the alarm and the generated datasheet
  `docs/curmon.md`.
