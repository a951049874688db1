# spec/ -- the specification table as data, the results format, the checker

## curmon.spec

One row per line, fields separated by ` | `, `#` starts a comment line:

    id | description | brief_limit | our_limit | unit | kind | conditions | reason | margin

- `kind` is `max` (measured <= limit), `min` (measured >= limit) or `window`
  (limits written `lo..hi`, measured inside, bounds included).
- `margin` (optional 9th field) is the margin rule of the row: `10%` when
  absent; `-` opts out, for a written reason (below).
- `brief_limit` is the brief's figure, printed beside ours; `-` where the brief
  has no figure (yield_ci). `our_limit` is the one that is checked.
- Every brief row stays. A limit differs from the brief's only with a written
  reason (fixed at milestone 1 by `analysis/run.tcl`, see docs/hand-analysis.md;
  run.tcl fails if this file and the analysis disagree).

## The margin rule (issue 21)

A figure passes with margin when it lies inside its limit by at least 10 % of
the limit (a window: 10 % of its half-width), at the worst measured condition
after R+C extraction (`*_post.res`) where the row has a post-layout figure,
else at the worst figure measured. `spec/check.tcl` prints such a figure as
`SHORT` (it still passes the limit) and counts them in its summary; the list
of figures not yet met (`spec/unmet.tcl`, printed at the end of every test
run) holds every SHORT row. Two rows opt out: `supply_range` (its figure is
the supply of a run that met every other row: a condition, not a quantity
with room), and `yield_ci` (a share of runs whose limit, 92.5 %, already is
the statistical margin: 10 % of it would ask for more than 100 %).

## curmon_sg13g2.spec (the second kit)

The same rows in the same format for IHP SG13G2, read instead of curmon.spec
when `PDK=ihp-sg13g2` (lib/kit.tcl: a file `NAME_sg13g2.spec` belongs to that
kit, every other `*.spec` to SKY130). Checked by `make analysis
PDK=ihp-sg13g2` (docs/hand-analysis-sg13g2.md). That kit's results go to
`build/results/ihp-sg13g2/`; the list of figures not yet met judges them by
this file and names their rows `id@ihp-sg13g2`.

## macro.tsv (the constraints of make macro)

Not a `*.spec` file (`lib/spec.tcl` loads every `spec/*.spec` as curmon
rows): the constraints of the chip-level run (`make macro`, flow/macro.tcl),
tab-separated, `#` comments, one row per constraint with its reason:

    sdc        NAME  VALUE  UNIT  REASON      clock, I/O delays, derates, drive, load, limits
    floorplan  NAME  VALUE  UNIT  REASON      the die around the macro (its size from the LEF)
    corner     STA_CORNER  LIBERTY  PROCESS  TEMP_C  VDD_V  RC  REASON

`flow/macro_lib.tcl` (`mac::spec`) reads it and writes the run's SDC (given to
librelane as `PNR_SDC_FILE` and `SIGNOFF_SDC_FILE`), `CLOCK_PORT`/`CLOCK_PERIOD`,
the die and the macro's Liberty map (each STA corner -> its curmon Liberty);
no figure of the run is typed in the flow. A malformed line is an error naming
`file:line`; every row name of `mac::names` must be present, with its unit.
Before librelane starts, flow/macro.tcl refuses a run whose SDC, Liberty map,
corner list (librelane's sky130 `STA_CORNERS`) or Liberty headers
(`nom_temperature`, `nom_voltage`, `operating_conditions`, `voltage_map`)
differ from the rows; tests/t_macro_spec.tcl plants each one step off.

## Results format (every bench writes this)

`build/results/<bench>.res`, one figure per line:

    id | condition | value

- `id`: a row id of curmon.spec.
- `condition`: a short tag without ` | `, e.g. `tt_27C_1.20V`, `ss_mm_1.08V_run17`,
  `ff_-40C_1.32V_drainXM3`.
- `value`: a plain number in the row's unit (no suffixes: 20.3 for 20.3 mA
  in a mA row; 2.1 for 2.1 % in a % row).
- Blank lines and lines starting with `#` are ignored. Anything else that does
  not parse is an error.

Row definitions the benches must follow (units as in the spec):

| id | figure |
|---|---|
| supply_range | the VDD of a run whose function check (start-up + trip) passed; a failed run writes no figure |
| ratio_err_typ | abs(Iout/(4*Iin) - 1)*100, Iin = 100 nA, Vout = VDD/2 |
| ratio_err_mc | same, one figure per MC run (the checker takes each; the worst decides) |
| compliance_shift | (max - min of Iout over Vout = 0.30..VDD-0.30 V)/Iout(VDD/2)*100 at VDD = 1.08 V |
| pass_drop | V(VDD pin) - V(VOUT pin) in mV at Iload = 10 mA |
| trip_threshold | load current in mA at which ALARM crosses VDD/2 (slow ramp) |
| trip_delay | ns from the load step 1 mA -> 40 mA to ALARM crossing VDD/2 |
| deglitch | ns: the longest 1 mA -> 40 mA -> 1 mA pulse that leaves ALARM below VDD/2 |
| set_immunity | max over struck drains of (max V(ALARM) - idle V(ALARM))/VDD*100 |
| iq | uA into the VDD_IN pin at Iload = 0; the IREF pin's ideal sink draws the reference through the replica, so it is counted |
| qcrit_10mA, qcrit_trip97 | fC: the smallest charge (double-exp 10 ps/50 ps) on one drain group that makes ALARM cross VDD/2, load 10 mA / 97 % of the DC trip |
| startup_time | us from VDD_IN reaching its final value until every observed node stays within 1 % of VDD |
| area | mm2, bounding box of the curmon layout |
| yield_ci | % of the 40 CI MC runs at ss_mm 1.08 V meeting every row |

## check.tcl

    tclsh spec/check.tcl ?-spec spec/curmon.spec? ?-require id1,id2,...? results.res ...

Prints one line per figure: id, condition, brief's limit, our limit, measured,
margin (positive = inside; for a window the distance to the nearer bound) and
PASS/FAIL, then a summary. Exit status 1 on any FAIL, on an unparsable line
(in a results file or the spec), on a result id that is not in the spec, or
when a `-require`d id has no figure; 2 on usage errors.
Tests: `tclsh tests/t_spec_check.tcl`.
