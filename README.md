# irradcell

Magic Tcl primitives for radiation-hardened analog bias on SKY130
(sky130_fd_pr), and the supply-current monitor (curmon) built from them.
Every transistor of a current mirror is a *redundant pair*: two series
devices with a shared gate. Cells use low-threshold devices at 1.2 V.

Each call writes four views: the Magic layout `NAME.mag`, the xschem
schematic and symbol `NAME.sch`/`NAME.sym` (built on the kit's
`sky130_fd_pr` symbols) and a SPICE subcircuit `NAME.spice`.

`$IRRADCELL` below is the folder of this repository (the clone), e.g.
`export IRRADCELL=$HOME/irradcell`. Tcl finds the package `irradcell` in
`$IRRADCELL/tcl`: put that folder on `TCLLIBPATH` before starting Magic (as
below; the Makefile does it for its own targets), or type
`lappend auto_path $IRRADCELL/tcl` in the session before `package require`.
Without either, `package require irradcell` fails with
`can't find package irradcell`.

```
export IRRADCELL=/path/to/irradcell PDK_ROOT=/opt/pdk
TCLLIBPATH=$IRRADCELL/tcl magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% package require irradcell
% irc::pair n -dev nfet_01v8_lvt -w 2 -l 1 -style stacked -name mnp
% irc::help                 ;# every command; irc::help pair or irc::pair -help: options and defaults
```
The views are written to the current folder (`-dir DIR` elsewhere).
`irc::help` and `irc::CMD -help` print each option with its default and its
allowed range, from the same specification the command checks its arguments
with. Values out of range are refused with the range, echoed as typed.
Re-running `irc::pair -name mnp` with new sizes while a loaded cell (mir4)
uses mnp is refused: mir4 is drawn around the old mnp, so rewriting mnp alone
could not stay consistent (unload mir4 with `cellname delete mir4` or choose
another name, then rebuild mir4).

**W convention:** `-w` is the *total* width of each of the two devices of
a pair (all its fingers); with `-nf N` each finger is W/N wide. The same W
appears in the .spice, the .sch (the kit symbols' `W` is total width) and
what netgen compares after extraction.

**Experimental: `-style enclosed`** (issue 16). `irc::pair n|p -dev DEV -l L ?-d D? -style enclosed`
draws both devices of the pair as square gate rings (enclosed-layout transistors, the
total-dose hardening) around an inner diffusion of side D (default: the least that holds its
contact, 0.33 um); W is not an input: the views carry the W and L Magic extracts, and each
device's inner terminal (`*.irc_inner` in the .spice). **Every enclosed variant fails the kit's
Magic full DRC (poly.11, "No bends in transistors": 20 errors a pair)**, so none is signed off,
none is in `cells/` and no signed-off cell uses one; the row `enclosed_gate_pair` of
`spec/unmet.tsv` says what stands. KLayout's sky130A_mr deck reports nothing on them (it has no
such rule). No DRC-legal edgeless alternative was found (a straight gate ending on butting p+
fails diff/tap.3, poly.5 and psd.5a). Measurements, W_eff against the ELT models and the
comparison with the stacked pair: `docs/enclosed-gate.md` (`make enclosed FULL=1`).

## The signed-off cells (cells/, rebuilt by `make` from cells/recipe.tcl)
| cell | what it is |
|---|---|
| `mnp` | redundant pair, nfet_01v8_lvt, sizes in `cells/units.tcl` (the mirror unit the hand analysis chose; the brief's example -w 2 -l 1 misses three mirror rows) |
| `mir4`, `mir4_ring` | 1:4 mirror of mnp pairs, ABBA common centroid, one dummy each end; and the same inside a closed p-tap ring |
| `mpp` | redundant pair, pfet_01v8_lvt, sizes in `cells/units.tcl` (the brief's session) |
| `shifter` | the native level shifter (issue 15): nfet_03v3_nvt source follower on a redundant-pair sink in its p-tap ring, sizes in `cells/units.tcl` (the hand analysis's choice); signed off alone, curmon_ls is not built yet |
| `curmon` | the supply-current monitor, laid out whole from its one circuit description (`irc::curmon_circuit`, block.tcl): 2000-finger pass device with a centre replica; the IREF pin sinks its reference out of the replica through a pfet redundant-pair mirror (in an n-tap ring) that also feeds two nfet bias mirrors (each in a p-tap ring); two common-gate comparators (redundant pairs in n-tap rings) with cross-coupled bias vote through two series deglitch switches, so no single struck node can raise ALARM; MIM caps on the comparator outputs, the deglitch node and ALARM; `curmon.lef`, datasheet `docs/curmon.md`, critical-charge map `docs/curmon-qcrit.md`, behavioural model `verilog/curmon_alarm.v` |

## The native level shifter: `irc::shifter`
```
% irc::shifter -w 10 -l 0.9 -sw 4 -sl 4 -name shf     ;# an example; cells/shifter: cells/units.tcl
```
A source follower of the native `sky130_fd_pr__nfet_03v3_nvt` (drain VDD,
gate IN, source OUT; its bulk is the substrate, VSS) on a current sink that
is a redundant pair of nfet_01v8_lvt with a shared gate VB, inside a closed
p-tap ring tied to VSS. Pins IN OUT VB VDD VSS; the four views as every
call. Options (`irc::help shifter` prints them with their ranges):
`-w` the follower's total width, `-l` its length (0.5 .. 0.905 um: the
kit's model bins end below L = 0.908 um, so L = 1 is refused), `-nf` its
fingers (default 1), `-sw`/`-sl` width and length of each sink device,
`-ring` the tap ring width (default 0.5), `-gap` the space from the devices
to the ring (default 0.5), `-name`, `-dir`. The follower is drawn in
thick-oxide diffusion (the kit writes HVI/LVTN/LVID from it); there is no
n-well in the cell, and the thin-oxide sink sits 1.5 um from it. The hand
analysis (`make analysis`, section "Native level shifter" of
docs/hand-analysis.md) measures the shift, gain and offset over corners and
chose the sizes in `cells/units.tcl`; it also finds that the follower alone
does not buy curmon the 100 mV of headroom issue 15 asks for (see
`spec/unmet.tsv`).

## Prerequisites
Magic 8.3, netgen 1.5, xschem 3.4, ngspice (45 used), tclsh 8.6, and
`PDK_ROOT` pointing at a folder holding `sky130A` (open_pdks). A missing
tool or PDK_ROOT stops every target with an error. The package is found
through `TCLLIBPATH=$IRRADCELL/tcl` (the Makefile exports it), or
`lappend auto_path $IRRADCELL/tcl` in a Magic or xschem session.
For the second kit (`PDK=ihp-sg13g2`, below): `ihp-sg13g2` under `PDK_ROOT`
(IHP-Open-PDK; 0.3.0 here), ngspice with OSDI (the kit's PSP 103.6 models),
and a Python 3 with KLayout's `klayout` module (`$PYTHON_EXE`, else `python3`;
KLayout 0.30.8 here), which runs the drawer and the kit's own DRC and LVS
scripts; Magic, netgen and xschem are not used for that kit.

## Set-up commands
```
make          # the whole sign-off: regenerate the cells in cells/, DRC and LVS of each,
              # ring checks, R+C extraction of curmon, the full form of every bench on the
              # schematic (5 corners x -40/27/125 C x 1.08/1.2/1.32 V) and on the extracted
              # layout (full form for drop, iq, trip, delay, deglitch and startup; short form
              # for set, qcrit and mc: their full form on the R+C netlist takes hours, see the
              # list of figures not yet met), the 40-run CI yield; prints every spec row's worst figure before and
              # after layout and regenerates docs/curmon.md and docs/curmon-qcrit.md
              # (make FORM=short: the short forms only, as CI runs them)
              # (make benchmark, docs/benchmark.md, times the short forms: 18 min on 2 cores,
              # stages one after another; 6 min on 8 cores computed from the per-job times)
make cells signoff   # only the views and their DRC/LVS table (seconds)
make test     # run the tests; ends with the list of figures not yet met, then "N passed, N failed"
make test T=name     # only the tests whose file name contains name
```
Other targets, all writing into the git-ignored `build/`:

| target | what it does |
|---|---|
| `make drc CELL=x` / `make lvs CELL=x` / `make pex CELL=x` (all one-cell targets take `CELLDIR=/path` to check your own cells instead of `cells/`; without `CELL=` they stop and say so) | Magic full-style DRC; extraction + netgen LVS against both `x.sch` (xschem netlist) and `x.spice`, sizes compared, pass only on a unique match without property errors; R+C extraction of the flattened cell (one label kept per net: flattened subcell labels would each become a resistor-network node that ext2spice writes under the net's name, shorting the metal between them; `pex` fails if any such node remains) into `build/ext/pex/x/x.pex.spice`, and beside it the reduced netlist `x.red.spice` (lib/pexred.tcl, every parameter in flow/pex_params.tcl) |
| `make ringcheck CELL=x` | the Tcl ring check: each tap ring closed, contacted on every side, tied to its pin, enclosing every device of the cell it guards |
| `make analysis` | the hand analysis on the kit's models (milestone 1, which fixed the table, and the hardening of today's design: current budget, trip, critical charge by node class, analysis/harden.tcl); writes `docs/hand-analysis.md` (`PDK=ihp-sg13g2`: `docs/hand-analysis-sg13g2.md`, checked against `spec/curmon_sg13g2.spec`) |
| `make bench B=name [FULL=1] [PEX=1]` | one ngspice bench (short form by default, full form with FULL=1); its figures go to `build/results/name.res` and are held against `spec/curmon.spec`; PEX=1 runs the curmon benches on the reduced R+C extracted layout (`name_post.res`; `PEX=full`: on the full R+C netlist, about 10x slower); `B=all` runs every bench. `B=set` strikes 27 fC on every drain group at 0 and 97 % of the die's own DC trip (full form: 0/50/90/97 %, every corner, -40/27/125 C, 1.08/1.32 V); `B=qcrit` maps the critical charge of every drain group at 10 mA and at 97 % of the trip (`build/results/qcrit_map.tsv`; `tclsh flow/qcrit_report.tcl` writes `docs/curmon-qcrit.md`, beside the map of the design before hardening, `docs/curmon-qcrit-before.tsv`, measured once by `tclsh bench/qcrit_before.tcl`) |
| `make yield [N=500] [RUN=k] [PEX=1] [PROCESS=1]` | low-voltage yield: Monte Carlo at 1.08 V, ss_mm, every core; `RUN=k` re-runs sample k alone; `PEX=1` on the reduced R+C netlist (`PEX=full` on the full one) |
| `make eltcheck CELL=x` | the inner/outer check of an enclosed pair: netgen permutes source and drain, so it cannot see an enclosed device drawn inside out; this extracts the cell and holds each device's inner terminal against the .spice's `*.irc_inner` lines |
| `make enclosed [FULL=1]` | the enclosed-gate experiment (issue 16; measured on one shared core: about 10 min, FULL=1 about 35 min): its variants (`flow/enclosed_units.tcl`) built under `build/enclosed/cells`, Magic full DRC, KLayout, LVS and eltcheck of each (`build/results/enclosed_signoff.tsv`), the W_eff analysis (`analysis/elt_weff.tcl`), the bench (`bench/enclosed.tcl`: area, ratio and MC spread, compliance, IN capacitance, SET switch sweep and 27 fC strikes against the stacked mir4) and the report (FULL=1: `docs/enclosed-gate.md`, else its copy in `build/enclosed/`) |
| `make pictures` | the datasheet's pictures of curmon: layout (Magic GDS, KLayout render) and schematic (xschem SVG, `rsvg-convert` from Debian's librsvg2-bin) |
| `make faults` | plants each fault in a copy under build/ and shows the check and the message that caught it; a fault counts as caught only when its named check ran to the end and printed its named message (a tool or simulator error is CHECK BROKEN, an edit that changed nothing NOT PLANTED: both fail). `tclsh flow/faults.tcl -cases FILE` adds cases from a file (`tests/cases/faults/broken.cases`: the suite's own proof that it cannot be fooled) |
| `make pexcheck` | the reduced R+C netlist of curmon (what `PEX=1` simulates) against the full R+C netlist: trip, drop and delay at typical and ss -40 C 1.08 V, held to 0.1 mA, 0.5 mV and 2 %; writes docs/pexcheck.md (about 10 min on 2 cores: the full netlist's transients) |
| `make benchmark [OLD="drop delay trip yield"] [N=40]` | a benchmark, not a test: times generate, DRC, LVS, PEX, every bench before and after layout and the yields, runs the stages named in OLD a second time on the full R+C netlist with its old settings, and writes docs/benchmark.md (each stage's time, cores, jobs, the same jobs scheduled on 8 cores, old/new ratios) |
| `make cace [D=mir4\|curmon] [SRC=schematic\|rcx\|pex\|both] [FORM=short] [P="params"]` | CACE (PyPI `cace` 2.13.0, installed into `build/venv-cace` by `make cace-venv`, which `make test` also runs) runs `cace/mir4.yaml` and `cace/curmon.yaml` headless on the schematic and on its own extraction of the layout; its datasheets land in `build/cace/<design>/doc/`, and `build/cace/compare.md` puts its figure of every condition beside ours (see "CACE datasheets") |
| `make cace-yaml` | rewrites `cace/*.yaml` and the generated templates from `spec/curmon.spec` and the benches (`flow/cace_yaml.tcl`) |
| `make liberty` | `cells/curmon.lib` (tt 27 C 1.2 V), `cells/curmon_ss.lib` (ss -40 C 1.08 V), `cells/curmon_ff.lib` (ff 125 C 1.32 V), measured by ngspice (`flow/liberty.tcl`) |
| `make xcheck [FULL=1] [STAGE=pre\|post\|both] [DOC=1]` | the independent cross-check (its short form in CI: typical, ss -40 C 1.08 V and each row's quoted worst; FULL=1 adds ff 125 C 1.32 V and the rest of the post-layout transients): every Liberty entry type of the three views (IREF and ALARM capacitance, leakage, the supply pins' voltages, ALARM's rise/fall transitions and delays against load, `max_capacitance`, `max_transition`) and the figures of every headline row (trip, delay, deglitch, drop, iq, start-up, SET at 0 and 97 % of the trip on the worst drain, Qcrit of the weakest drain) at tt 27 C 1.2 V, ss -40 C 1.08 V and ff 125 C 1.32 V, before and after layout, measured again by decks written for it alone (`xcheck/decks/*.sp`, plain ngspice: they share with the benches only the DUT, xschem's netlist of `cells/curmon.sch` or the reduced R+C netlist, and the kit's models) and held to the committed figure (`cells/*.lib`, `docs/curmon-figures.md`, `docs/curmon.md`'s min/typ/max and worst columns) within the tolerance `xcheck/checks.tcl` states per family; table in `build/xcheck/report.md` (DOC=1: `docs/xcheck.md`) |
| `make gds [CELL=x]` | the GDS of curmon (or x) in `build/gds/` |
| `make macro [DOC=1]` | the chip-level integration test: `macro/curmon_chip.v` through librelane 3.0.12 (installed into `build/venv-librelane`) with curmon as a hard macro; report in `build/macro/report.md` (`docs/macro.md` with DOC=1). Not in CI |
| `make release V=x.y` | tags `vX.Y` only when the list of figures not yet met holds no row but those shown out of reach, the tree is clean and CI passed on this commit; otherwise refuses and names the rows (see "Figures not yet met") |

### CACE datasheets
`cace/mir4.yaml` and `cace/curmon.yaml` are CACE datasheets (`cace_format` 5.2) with
xschem testbench templates in `cace/templates/` (`CACE{...}` placeholders). They
are written by `flow/cace_yaml.tcl` from the design's one description: limits,
units and the brief's figures from `spec/curmon.spec`, stimuli (Iin, IREF, the
load steps and ramps, the deglitch bisection) from the benches' own variables and
deck lines, conditions from the benches' full forms (5 corners x -40/27/125 C x
1.08/1.2/1.32 V where the row says so), the SET strikes from the worst struck drains
of `build/results/set.res`; the curmon templates only touch its pins (the SET
strike reaches a net inside curmon by ngspice's hierarchical name `x1.NET`).
`make cace` installs CACE if needed and runs it; CACE's own pass/fail per
parameter is its exit code. The layout CACE extracts is the GDS of `make gds`
(from a GDS it puts the extracted ports in the symbol's order; curmon's .mag order
differs). `make cace FORM=short` runs curmon at the benches' short-form PVT points
only (one CACE parameter per point). On curmon's extracted layout CACE does not
run the SET row: its extraction names the internal nets after subcell ports, so
the strikes' `x1.NET` would not exist (SET after layout: `make bench B=set PEX=1`).
`tests/t_cace.tcl` (CI) runs CACE on three mir4 rows and holds each condition's
figure to our bench's within the tolerance stated per row in
`flow/cace_compare.tcl`; a missing CACE is a FAIL. Measured on one shared core
(load 12..44): mir4 schematic 5.5 min, R+C 5.6..14 min; curmon full datasheet on the
schematic (203 conditions) 37 min, its short form 9 min, the short form on CACE's
C extraction 40 min; `t_cace` 9 min (with more cores CACE runs its conditions in
parallel, `-j` = the cores the run may use). After a
change to curmon: `make bench B=set` (the strikes), `make cace-yaml`, `make
liberty`, `make cace`, `tclsh flow/cace_compare.tcl -doc` (rewrites `docs/cace.md`:
CACE's datasheet tables and its figures beside ours), `make macro DOC=1`
(`docs/macro.md`: the chip's DRC/LVS counts and every step's time).

### Liberty and GDS of curmon
`cells/curmon.lib`, `curmon_ss.lib`, `curmon_ff.lib` (`make liberty`): pins and
directions (VDD_IN primary power, VSS primary ground, VDD_OUT internal power output,
IREF input, ALARM output), supply voltages, area, leakage, the IREF and ALARM pin
capacitances (an AC current injected into the pin, at the resting state: 1 mA load,
ALARM low) and ALARM's drive, all measured by ngspice on the benches' circuit, and
each measured again by `make xcheck`'s own decks. ALARM is an
asynchronous output (it follows the supply current, no input pin): no timing arc;
its rise/fall transitions and delays against load are tabulated in the file's
header and bounded by `max_capacitance`/`max_transition`. `make gds` writes
`build/gds/curmon.gds`.

### xschem and the SET methods
`cells/xschemrc` sources the kit's xschemrc (the `sky130_fd_pr` symbols),
appends `cells/` to `XSCHEM_LIBRARY_PATH` (so `mnp.sym`, `mir4.sym`,
`curmon.sym` resolve by name) and puts `$IRRADCELL/tcl` on `auto_path`.
xschem reads `./xschemrc` from the folder it starts in, so `cd $IRRADCELL/cells
&& xschem mir4.sch` finds everything, and so does `xschem cells/curmon.sch` from the
top of the repository (its `xschemrc` sources `cells/xschemrc`); from elsewhere
give it explicitly (`--rcfile $IRRADCELL/cells/xschemrc`). The
example testbench is `tests/cases/set/tb_set.sch` (a single and a
redundant-pair mirror and a mir4 instance):
```
xschem --rcfile $IRRADCELL/cells/xschemrc $IRRADCELL/tests/cases/set/tb_set.sch
% package require irradcell
% irc::set_switch XM2 -r 10k -t 1n          ;# switch across XM2, closed 1 ns at 100 ns
% irc::set_switch x2 -r 1k -t 1n -device 1   ;# device 1 of the pair instance x2 (S to x2.MID)
% irc::set_dexp OUT -q 27f -tr 10p -tf 50p   ;# double exponential on net OUT
% irc::set_dexp x3.xa1.MID -q 27f -tr 10p -tf 50p   ;# a node inside an instance, by its netlist path
% xschem netlist
```
These are the SET methods of the reference papers: each call places the
SPICE text as a code element; a node inside an instance must exist in that
instance's schematic (else the error lists what does); a second call on the
same device or net replaces the first element. The same procedures exist at
netlist level for the benches (`tcl/irradcell/setsim.tcl`).
`make bench B=setsweep` is the switch sweep of the single against the
redundant-pair mirror; its short form writes the report and plots under
`build/bench/setsweep/report/`, `make bench B=setsweep FULL=1` regenerates the
committed `docs/set-sweep.md` and its plots.

The datasheet `docs/curmon.md` is generated by `tclsh flow/datasheet.tcl` (`make`
runs it last) from the results in `build/results/` (every spec row's `.res`, and
`alarm_dc.txt` from `make bench B=alarm_dc`: ALARM with IREF open, its drive,
C_out) and the design's description; every measured figure goes to
`docs/curmon-figures.md`. It exits 1 unless every row is a complete PASS (a
row not measured, measured at one stage where it needs two, or SHORT of its
margin is named so). `tclsh flow/datasheet.tcl -results DIR -out FILE` writes
one from another results folder. `docs/curmon-netlist.md` is generated by
`tclsh flow/netlist_doc.tcl` from the same description (`make` regenerates it;
`t_datasheet` fails when the committed one is stale).

## Figures not yet met, versions, releases
`spec/unmet.tsv` is the one list of figures not yet met (id, what, limit,
measured or "not built", why, issue, and for a row shown out of reach its
analysis, attempts and best figure, else `-`). `make test` prints it as one table at
the end of every run, with every spec row that fails in `build/results/*.res`
added even if the file forgot it (`tclsh spec/unmet.tcl` prints it alone).
A results file written under a test run names the run's id (`# run ID`,
from `IRC_RUN`); the list marks a file of another run "from an earlier run".
**The margin rule:** a figure passes with margin when it lies at least 10 %
of its limit inside it (a window: 10 % of its half-width) at the worst
measured condition after R+C extraction (else the worst measured);
`spec/check.tcl` prints a figure inside the limit but short of that as
`SHORT`, and the list of figures not yet met holds every SHORT row
(spec/README.md; two rows opt out, with the reason). It holds the enclosed-gate
variants too (built, DRC-dirty: issue 16). The package version has one place,
`tcl/irradcell/VERSION` (see CHANGELOG.md). `make release V=x.y` tags only
when that list holds no row but those shown out of reach, the tree is clean
and CI passed on the commit. A row is shown out of reach when its
`analysis` names a section of a committed doc (`docs/x.md#Heading`), its
`attempts` hold three or more recorded attempts (`REF: figure`, separated
by ` ; `, each REF a commit or a doc section) and `best` its best figure;
such a row stays printed as unmet, with its best figure, and is named in the
tag. `.ci/run` records a pass as `build/ci-pass/<commit>` and in
`${IRC_CI_PASS_DIR:-~/.cache/irradcell/ci-pass}/<commit>` (CI runs in a fresh
clone, so the machine-wide record is the one a work tree sees).

Packages named in the brief and what is used here: Magic 8.3.629, xschem
3.4.7, netgen 1.5, ngspice 45 and KLayout 0.30 (PNG renders) are all served
on this machine; Icarus Verilog (iverilog 13) runs the alarm model's test.
The SKY130 flow imports no Python package; the SG13G2 flow (KLayout is the
tool there) imports `klayout.db` and the kit's PCell library `SG13_dev`.

## Second kit: IHP SG13G2 (`PDK=ihp-sg13g2`)
The same design on IHP SG13G2, from the same description: `cells/recipe.tcl`
(pair, 1:4 mirror with pattern and dummies, tap ring) is read by
`flow/klayout/describe.tcl` and mapped onto the kit by its device map and unit
sizes (`kits/ihp-sg13g2/units.tcl`); `flow/klayout/draw.py` (klayout.db) draws
it with the kit's PCells (`SG13_dev` pmos/nmos; the gate bar and its contacts,
the body tap, the buses and the ring are drawn) and the kit's rule table
(`kits/ihp-sg13g2/rules.py`). One switch chooses the kit: `PDK=ihp-sg13g2` on
`make cells`, `make signoff [CELL=x]`, `make faults`, `make analysis` and
`make bench B=ratio|compliance|all [FULL=1]` (the mirror benches; a curmon bench
is refused by name there) (`lib/kit.tcl`: models, the kit's own
`.spiceinit` copied beside each deck, device names, library sections
`mos_tt`..`mos_fs` and `*_mismatch`, the spec file `spec/curmon_sg13g2.spec`,
results in `build/results/ihp-sg13g2/`). Any other `PDK` stops every `make`
target before it runs, with `lib/kit.tcl`'s message naming it and the kits
there are.

**SG13G2 has no low-threshold device.** Its MOS devices are the thin-oxide
`sg13_lv_nmos`/`sg13_lv_pmos` (1.2 V core) and the thick-oxide `sg13_hv_*`; the
brief's low-threshold devices cannot be had on this kit, and the thin-oxide
ones (the lowest threshold there is) were chosen by the hand analysis
(`make analysis PDK=ihp-sg13g2`, `docs/hand-analysis-sg13g2.md`). That
analysis also makes the 1:4 mirror's unit a **p** pair there (`sg13_lv_pmos`
W=1 L=4 per device): no n pair within the models' L <= 10 um meets the Monte
Carlo and compliance rows together, so on SG13G2 mir4 sources from VDD and its
ring is an n-tap ring tied to VDD.

| SG13G2 cell | what it is | GDS (build/ihp-sg13g2/cells) and netlist (cells/ihp-sg13g2) |
|---|---|---|
| `mnp` | redundant stacked pair, sg13_lv_pmos W=1 L=4, body tap | `mnp.gds`, `mnp.cdl` |
| `mir4`, `mir4_ring` | 1:4, D BBABB D (the package's ABBA sequence), one dummy each end; the same in a closed n-tap ring | `mir4*.gds`, `mir4*.cdl` |
| `mpp` | redundant pair, sg13_lv_pmos W=4 L=0.35 | `mpp.gds`, `mpp.cdl` |

`make signoff PDK=ihp-sg13g2` runs on each cell the kit's
`run_drc.py --run_mode=deep --no_density` (pass: no item in its reports;
density rules belong to a finished, filled tile) and `run_lvs.py` against its
`.cdl` (pass: "netlists match"; W and L are compared), and the ring check
(`flow/klayout/ringcheck.py`: closed, around every gate, contacted along each
side with no stretch above the ring pitch, 2.00 um as on SKY130
(`kits/ihp-sg13g2/rules.py` PITCH `ring_pitch`), without a Cont under Metal1,
tied to its pin) on each ring. `make faults PDK=ihp-sg13g2` plants a W
+20 % (LVS), a unit 0.105 um from its dummy (DRC `Act.b`), an opened,
an uncontacted and an untied ring (ring check), and shows each caught with
its message (a deck that did not finish is CHECK BROKEN, never caught). On
SG13G2 the benches' second netlist is the devices the kit's LVS deck
extracted from the layout (tag `ext`: drawn W, L and junction areas, no wire
R or C); parasitic extraction and curmon itself are not on this kit yet
(`spec/unmet.tsv`, row curmon_sg13g2).
Python packages, each in its own venv under `build/` made by the Makefile from
PyPI: CACE 2.13.0 (`make cace-venv`, also run by `make test`) and librelane
3.0.12 (`make macro-venv`; later versions fail at their first timing step here).

## Layout of the repository
Each fact has one home; a folder sources only its own files and `lib/` (the
files named under "former places" stay as one-line shims for scripts that
still source them).
- `tcl/irradcell/` the package (Magic, xschem and any Tcl 8.6): `rules.tcl` (the one table of
  devices and their limits, design rules, pitches computed from the rules or said to be
  choices), `util.tcl` (the one argument parser, irc::parseargs), `help.tcl` (irc::help),
  `views.tcl` (.spice/.sym/.sch writers, MIM caps included), `layout.tcl` (Magic drawing
  helpers), `emit.tcl` (the one cell emitter, irc::emit: places children, paints, makes
  ports, saves, writes the views), `checks.tcl` (.mag reader, ring check), one file per
  primitive (`pair`, `enclosed` (the experimental `-style enclosed` of irc::pair and its
  inner/outer check), `mirror`, `ring`, `passarray`, `mimcap`, `logic`, `shifter`) and the curmon block
  (`block.tcl` circuit, `block_layout.tcl` layout).
- `lib/` the flow library every tclsh driver of `flow/`, `bench/`, `analysis/` and `spec/` uses
  (`source lib/flowlib.tcl`): `tools.tcl` (fail, check_env, build folders, nproc, Magic in
  batch), `pool.tcl` (the one job pool, pool::run), `ngspice.tcl` (the one ngspice runner,
  spice::run/jobs, with the one `.spiceinit` writer and error pattern, and readers of its
  output), `spec.tcl` (the one reader of `spec/*.spec` and `*.res` files, and the results
  writer), `unmet.tcl` (the list of figures not yet met), `cli.tcl` (script options through
  irc::parseargs), `plot.tcl` (PNG plots), `pexred.tcl` (reduction of an R+C extracted
  netlist; its parameters, the extraction's and the post-layout simulator settings have one
  home, `flow/pex_params.tcl`). Former places: `flow/tools.tcl`, `bench/lib.tcl`

  irc::parseargs), `plot.tcl` (PNG plots), `kit.tcl` (the kits as data, chosen by
  PDK=). Former places: `flow/tools.tcl`, `bench/lib.tcl`
  (also the benches' names for the library, `bench::rundir`, `bench_names`), `spec/lib.tcl`,
  `bench/plot.tcl`.
- `cells/` committed signed-off views, regenerated by `make` from `cells/recipe.tcl`; the
  pair units' sizes (mnp, mpp) have their one place in `cells/units.tcl`, which the recipe,
  the faults, the SET sweep and the tests read. `cells/ihp-sg13g2/` the SG13G2 cells'
  netlists (`make cells PDK=ihp-sg13g2`).
- `kits/ihp-sg13g2/` the second kit's device map and unit sizes (`units.tcl`) and its rule
  table and layers (`rules.py`).
- `flow/` Magic DRC/extraction scripts and the sign-off driver (`signoff.tcl`), which sets
  exit codes itself: Magic and netgen exit 0 on failure; faults, release, pictures.
  `flow/klayout/` the second kit's flow: `describe.tcl` (the recipe as a description),
  `draw.py` (klayout.db drawer), `signoff.tcl` (cells, DRC/LVS/ring check, faults),
  `ringcheck.py`, `plant.py` (ring faults).
- `bench/` ngspice benches (one file per bench, short and full forms; `setsweep.tcl`
  computes, `setsweep_report.tcl` writes its report); `pass_vsd.tcl`, the post-layout trip
  diagnosis on the curmon benches' circuit (`analysis/pass_vsd.tcl` is its former name).
- `xcheck/` the independent cross-check (`make xcheck`): `decks/*.sp` hand-written ngspice
  decks with `@KEY@` placeholders, `checks.tcl` what is held to what and the tolerances,
  `xcheck.tcl` the runner (xschem netlists the schematic; the kit's `.lib` line and the DUT
  go in front of each deck, nothing else of the benches).
- `analysis/` the hand analysis: device, mismatch, mirror, pass and curmon tables
  (`char`, `mismatch`, `mirror`, `pass`, `curmon`, `shifter`, run by `ngs.tcl` on the
  library's runner; `harden.tcl` today's curmon: currents, trip, critical charge), the design (`rows.tcl`: procs that return numbers and verdicts) and its one
  report writer (`report.tcl`, docs/hand-analysis.md). `kits.tcl` the SG13G2 sweep tables,
  `sg13g2.tcl` its design rows and report (docs/hand-analysis-sg13g2.md).
- `spec/` specification table (`curmon.spec`; SG13G2's `curmon_sg13g2.spec`), checker (`check.tcl`), and the list of figures
  not yet met (`unmet.tsv`, printed by `unmet.tcl`).
- `tests/` the tests (`tests/run.tcl`), inputs we write in `tests/cases/`.
