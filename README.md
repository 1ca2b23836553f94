# redly — a trimmable standard-cell library for SKY130

```sh
make          # builds the whole library (creates .venv with the pinned packages if needed)
make test     # runs every check: DRC, LVS, function, STA, trim verification, the routed block, damaged copies
```

redly is a Python generator for `redly_sc7`, a dense standard-cell library for
SkyWater's sky130A: 2.38 um rows (7 tracks of 0.34 um), a 0.46 um site,
met1 rails, li1 pins on the 0.46 x 0.34 um grid, taps in their own cell.
Every cell is drawn by the generator, checked in both kit DRC decks and in
LVS against a hand-written netlist, and written in every view.

## Using it

| command | what it does |
|---|---|
| `make` | every view of every cell into `build/` |
| `make test` | every check below as its own stage, two at a time, with a summary table of each stage, its result and its time, and `N passed, M failed` |
| `make drc` | Magic `drc(full)` and KLayout `sky130A_mr.drc` on every cell between two taps and on the abutment array; writes `reports/drc.txt` |
| `make lvs` | Magic extraction + netgen against `tests/cases/*.cdl`; writes `reports/lvs.txt` |
| `make unit` | pytest: refusal of bad requests, byte stability, committed LEF, pin grid, Yosys reading every Liberty file and the library Verilog, Verilator lint of every model, an SDF simulation at ss (OpenSTA's SDF moving the pulse edges in Icarus) |
| `make damage` | damaged copies, each caught by its check: li1 spacing cut (both DRC decks), removed contact, swapped inputs (dlytrim1_1, and nand3_1's A and C) and cut inner node (buf_2, mux2_1) (LVS), mux2_1's cut inner node (function), swapped inputs (function), moved LEF pin, deleted met1 OBS, cut pin landing (pin check), halved Liberty delay and exchanged trim-code arcs (re-simulation), swapped trim bits (monotonicity), cut keeper (hold window), a kit cell's shapes (XOR) |
| `make pins` | every LEF pin rectangle on its drawn, labelled shape; SIZE equal to the boundary; `reports/pins.txt` |
| `make xor` | KLayout XOR of diff, poly and met1 of every cell against every sky130_fd_sc_hd cell; none equal; `reports/xor.txt` |
| `make regen` | full re-characterisation into `build/regen`; the committed `lib/*.lib` and LEF must equal it byte for byte |
| `make pnr` | the block `redly_pipeline` through OpenROAD-flow-scripts on `flow/platform/redly_sc7`: OpenSTA at tt, ss and ff, router DRC, Magic and KLayout DRC and netgen LVS of the merged GDS; `reports/pnr.md` |
| `make func` | ngspice on the extracted netlists against the Verilog models (Icarus), tt and ss; `reports/function.txt` |
| `make sta` | OpenSTA reads every Liberty file without a warning and times a chain of cells; `reports/sta.txt` |
| `make pair` | a pulse generator and ten latches timed by OpenSTA from the committed Liberty (one clock on CLK, propagated) against ngspice on the extracted cells, tt ss ff, every code a user may set there (the working code and wider), both data values: no setup or hold optimistic by more than 5 ps, slacks within 10 %; `reports/pair.md` |
| `make resim` | one arc per cell re-simulated against the committed tt Liberty (limit 10 %); every code of every trim cell re-simulated within half an LSB, and its Liberty delays rising strictly with the code at every table point; `reports/resim.txt` |
| `make verify` | the trim verification: every code of every trim cell, one ngspice session per corner (tt, ss, ff, sf, fs and the -40 C / 100 C extremes of ss and ff): monotonic codes; capture at every code at least 1.25x the latch's minimum pulse width, and negative setup and a 20-cycle hold at the working code (the narrowest of those: the code a user sets at that corner); the trim authority (per code, the smaller of P's high width over the latch's `min_pulse_width_high` and PN's low width over its `min_pulse_width_low`: the checks OpenSTA makes on the latch's pins); `reports/verify.md` |
| `make mc` | mismatch Monte Carlo of the pulse width, 100 runs per code at tt and ss, the working code's pulse writing into ten latches; `reports/mc.md` |
| `make char` | characterisation: extraction, ngspice at every shipped corner (twelve of the kit's sixteen, sf, fs), `lib/*.lib` and its time (`reports/char.md`), then `make compare` |
| `make liberty` | the Liberty files again from the data `make char` saved (`build/char/<corner>.json`), without simulating, after a change of the writer alone |
| `make compare` | `reports/compare.md` and `compare_delay.png`: every cell beside its sky130_fd_sc_hd peer |
| `make area` | `reports/area.md`: cell areas beside sky130_fd_sc_hd |
| `make compare-logic` | `reports/compare_logic.md`: every logic-family cell beside its sky130_fd_sc_hd namesake on one bench after extraction, tt and ss: area, input capacitance, FO4 delay per pin and edge, energy, leakage, and the family's geomeans |
| `make synth` | Yosys (`synth -flatten`, `dfflibmap`, `abc -liberty`) maps an 8-bit adder, an 8-bit counter and ORFS's gcd onto redly alone and onto sky130_fd_sc_hd, each mapping proven equal to its RTL (Yosys `equiv_*` over the cells' Verilog models); `reports/synth.md` (the counter and gcd wait for a flip-flop: the report names the flops left unmapped) |
| `make targets` | the figures not yet met: each measured from the report its row names (`targets.toml`), printed and rendered to `TARGETS.md`; a met figure moves to its Met section with the date |
| `make release` | tags `v$(cat VERSION)`; refused, naming the rows, while `TARGETS.md` lists an unmet figure, and refused on a dirty tree or a version `CHANGELOG.md` does not describe |
| `make update` | copy the committed LEF (`lib/redly_sc7.lef`) from a fresh build (`make char` writes the Liberty files itself) |

The `redly` command (`.venv/bin/python -m redly`, or `redly` once the package
is installed) does the same steps one at a time:

```sh
redly list                          # the cells
redly build inv_2 buf_4 --out DIR   # views of some cells (all without names)
redly datasheet inv_4               # one cell's datasheet on stdout
redly check drc|lvs [CELL ...]      # a check on a built library
```

A request the library cannot serve (an unknown cell, a drive the family does
not offer, a width off the site grid, a device size without a model bin) is
refused with a message before anything is written.

## CI

`.ci/run` checks that the tools are on PATH and runs `make test`, which
creates `.venv` from `requirements.txt` on a fresh clone (no pip cache), builds
the library and runs the stages of `redly/ci.py`, two at a time (then `make targets`, which reads their reports), each
with its log under `build/ci/`.  Measured on a fresh clone with two cores
(`CI=true taskset -c 4,5 bash .ci/run`, 2026-12-17, 61 cells, fourteen
corners, other work on other cores for most of it): 57 min 17 s in all
(`make test` 3394 s).  This machine ran ngspice about 1.5 times slower than
the one of the 51-minute, thirteen-corner run before (the same pulsegen_2
session 24 s against 15 s), whose official landing took 43 min.  All
eighteen corners took `make test` 4119 s here (regen 4021 s), which is
why four of them are not yet committed.

| stage | s (2 cores) | | stage | s (2 cores) |
|---|---:|---|---|---:|
| lib | 78 | | drc | 210 |
| regen | 3310 | | lvs | 14 |
| pnr | 177 | | resim | 51 |
| verify | 976 | | unit | 230 |
| func | 48 | | pins | 14 |
| pair | 415 | | xor | 14 |
| damage | 160 | | sta | 17 |
| area | 12 | | targets | 6 |

regen (the fourteen shipped corners re-characterised from a fresh
extraction; alone, `taskset -c 2,3 make char` takes 36.0 min for them,
`reports/char.md`) is the long pole; the other stages share the two cores
with it, so the wall time is close to regen's own.  Characterisation time
decides how many cells and corners the library can hold: thirty drawn logic
cells wait in `DEFERRED` (redly/families/gates.py) and four cold ss corners
in `corners.NOT_SHIPPED` for a faster characterisation.

## Figures not yet met, and releases

`TARGETS.md` is the one list of figures the library has set itself and does
not reach yet; it is the only place a shortfall may stand.  Its source is
`targets.toml` (figure, target, limit, the make target that measures it, the
owning issue); `make targets` reads every value from the reports and fails
if a report does not hold one.  CI prints the table after the stage summary
on every run.  No test may be skipped or xfailed: `tests/conftest.py` fails
the session on any, and a unit test looks for the markers in the tree.
`VERSION` names the next release and `CHANGELOG.md` says what it holds;
0.1.0 is cut by `make release` once the list is empty.

## What is built

Per cell, in `build/cells/<cell>/`: GDS, Magic `.mag`, LEF, Verilog model
with a `specify` block, CDL, and a one-page datasheet (`<cell>.md` with a
KLayout picture).  For the library, in `build/lib/`: `redly_sc7.gds`,
`redly_sc7.lef` (with the `redly_sc7_site` SITE), `redly_sc7.v`,
`redly_sc7.cdl`.  Committed: the sources, `lib/redly_sc7.lef`, the reports
in `reports/` and the hand-written reference netlists in `tests/cases/`;
GDS, `.mag`, pictures and check outputs stay in `build/`.

| cell | function | drives |
|---|---|---|
| `redly_sc7__inv_N` | Y = !A | 1, 2, 4, 8 |
| `redly_sc7__buf_N` | X = A | 2, 4 |
| `redly_sc7__tiehi_1`, `__tielo_1` | constant 1 / 0 | 1 |
| `redly_sc7__conb_1` | HI = 1 and LO = 0, each through a poly resistor from its rail (three sites, as the kit's conb_1) | 1 |
| `redly_sc7__tap_2` | nwell to VPWR, substrate to VGND (two sites) | 2 |
| `redly_sc7__fill_N` | filler | 1, 2, 4 |
| `redly_sc7__decap_N` | decoupling capacitor | 4, 8 |
| `redly_sc7__diode_2` | antenna diode on DIODE (LEF `CLASS CORE ANTENNACELL`: the router's antenna repair places it) | 2 |
| `redly_sc7__dlytrimB_N` | X = A, delay trimmed by a B-bit code T(B-1)..T0 | B = 1, 2, 3; N = 1, 2, 4 |
| `redly_sc7__pulsegen_N` | P: a pulse after each rising CLK edge, width trimmed by T1..T0; PN its complement | 2, 4 |
| `redly_sc7__plat_N` | pulsed latch: writes a 1 while P is high, a 0 while PN is low (the generator's pulse) | 1, 2 |
| `redly_sc7__nand2_N`, `__nor2_N` | Y = !(A & B), !(A \| B) | 1, 2 |
| `redly_sc7__nand3_N`, `__nor3_N` | three inputs | 1 |
| `redly_sc7__nand4_N`, `__nor4_N` | four inputs | 1 |
| `redly_sc7__and2_N`, `__and3_N`, `__or2_N`, `__or3_N` | X = A & B ..., a NAND/NOR stage and an inverter | 1 |
| `redly_sc7__aoi21_N`, `__oai21_N` | Y = !((A1 & A2) \| B1), !((A1 \| A2) & B1) | 1 |
| `redly_sc7__a21o_N`, `__o21a_N` | X = (A1 & A2) \| B1, (A1 \| A2) & B1 | 1 |
| `redly_sc7__xor2_N`, `__xnor2_N` | X = A ^ B (Xn = !(A \| B), X = !((A & B) \| Xn)); Y = !(A ^ B) | 1 |
| `redly_sc7__mux2_N`, `__mux2i_N` | X = S ? A1 : A0; Y = its complement | 1 |
| `redly_sc7__maj3_N` | X = majority of A, B, C | 1 |
| `redly_sc7__clkinv_N`, `__clkbuf_N` | Y = !A, X = A, for clock and pulse nets | inv 1, 2, 4, 8; buf 1, 2, 4, 8 |
| `redly_sc7__dly_N` | X = A through four inverters, the middle two of 0.8 um channels: a fixed delay for hold repair | 1, 2, 4 |

The logic family (`redly/families/gates.py`) is a table: each cell is its
stages, an output net and a pull-down network written as an expression (`&`
series, `|` parallel; the pull-up is the dual), with a finger count.  In a
series stack the first-named input sits nearest the output, so `A` (`A1`) is
the fast input, as in sky130_fd_sc_hd.  `redly/gates` draws any such table
row: the networks of each stage as one nfet and one pfet strip with a common
gate order (an Euler trail of each network), folded into fingers (each finger
a stack of its own, joined where three or more fets meet), stages side by
side sharing rail columns; a poly contact in the gap row for each run of
gates; every net wired with li1 strips in the pfet bands or the gap row, or a
met1 hop on a track; the cell widened where a wiring lacks room, and the
narrowest of the trials kept.  The search takes seconds a cell, so its
outcome is kept in `build/.cache/gates/<hash of the generator's source>/`.
Cells the generator does not wire yet (`UNWIRED`), the family's
flip-flops (dfxtp, dfrtp), and thirty cells drawn (DRC, LVS and the
function check passed on them) but held out of the library because
characterising them at every corner would take CI past its hour on two cores
(`DEFERRED`: the drives above 1 of the gates but nand2/nor2_2, and
aoi22/oai22) stand in `TARGETS.md`.

### The trim cells and the pulsed flip-flop

- **Delay cells** (`dlytrim`): A runs through four inverters; the two nodes
  after the first two carry banks of switched pfet capacitors (gate on the
  node, source and drain on a trim pin; bit k owns 2^k identical units per
  bank).  A unit loads its node only when its pin is high, so the delay
  rises strictly with the code and every LSB is the same pair of devices;
  the two nodes swing in opposite directions, so rise and fall steps match.
  About 10 ps per LSB at tt, 15 ps at ss (`reports/verify.md`).
- **Pulse generator** (`pulsegen`, after the reference paper's Fig. 8):
  P = CLK AND NOT(CLK delayed through two long-channel inverters and a third),
  with the same capacitor banks on the delay for the 2-bit width trim.
  pulsegen_2 is sized for ten latches plus 10 fF of wire on each of P and PN,
  pulsegen_4 for ten latches plus 25 fF.  A latch loads P with 1.6 fF and
  PN with 1.9 fF (a writer gate and a keeper gate on each; measured 1.51
  and 1.82 fF at tt), so the nominal loads are 26 and 29 fF for pulsegen_2,
  41 and 44 fF for pulsegen_4.  The PN inverter drives PN with slow edges,
  which the latch's Liberty is characterised with.  The trim only widens
  the pulse: code 0 is about twice the latch's minimum pulse width at tt
  and ss (`make verify`'s trim authority table).  A trim that sets the
  narrowest pulse that captures with margin at each corner needs pulses of
  1.25 to 1.5 times that width, and such narrow pulses into ten latches
  and their wire do not swing fully from this cell's drivers: tried with
  a two-finger NAND and 0.26 um chain channels (every verified corner
  then had a code in the band), PN's low level at code 0 stayed 0.1-0.15
  of VDD, the latch's setup to PN then depended on the code, and OpenSTA
  was up to 98 ps optimistic for the narrowest codes.  Stronger P and PN
  drivers do not fit the 14.7 um the cell may take (TARGETS.md).
- **Pulsed latch** (`plat`, the paper's Fig. 10 with a clocked keeper): a
  tri-state inverter (nfets gated by D and P, pfets by D and PN) writes the
  storage node X; a forward inverter X -> Y and a clocked inverter Y -> X
  keep it, the keeper's pfets gated off by P and its nfets by PN, so the
  half of the writer that is on never fights the keeper.  A write is a gate
  delay at every corner: the ratioed long-channel keeper of the first
  release could not write a 0 at ss, -40 C below 1.76 V; this one writes
  at all sixteen kit corners in 0.55 ns or less.  Q comes from an inverter
  of its own (fed from Q, the keeper took a slow Q's old value back when
  the pulse closed).  Twelve transistors in one strip per row: plat_1 is
  ten sites (10.95 um^2, 0.73 of dlxtp_1), plat_2 eleven.
- **Liberty of the pair**: a 1 is written through P's nfets and a 0 through
  PN's pfets, and in the pair PN comes later than P (the generator's last
  inverter).  So Q rises from P's rising edge (`rising_edge`) and falls from
  PN's falling edge (`falling_edge`); D rising has setup and hold to P's
  closing edge, D falling to PN's; P carries `min_pulse_width_high` (a 1),
  PN `min_pulse_width_low` (a 0).  The generator's P and PN are pulse clocks
  (`pulse_clock : rise_triggered_high_pulse` / `_low_pulse`) with, per
  code, an opening and a closing arc from CLK's rising edge
  (`combinational_rise` / `combinational_fall`, which carry the clock and
  keep CLK's falling edge from making a second pulse); its function is the
  textbook one-shot, a flop set by CLK and cleared by its output.  With
  `create_clock` on CLK and propagated clocks OpenSTA times every latch
  against the characterised opening and closing edges (`make pair`).  An
  ideal clock has no network delay by definition, so there the pulse is a
  point: OpenSTA times a pulse-clock latch like a flop on the trigger edge
  (TARGETS.md).  CLK carries `min_pulse_width_high` and `_low`: the
  shortest high and low times that still give the full pulse.
  A combinational `function` on P would let OpenSTA, whenever the trim
  pins are constant (tied), take the arcs' senses from it and drop the
  closing arcs; the one-shot flop has no such sense.
- **Verilog**: the generator's model opens the pulse on CLK and closes it
  once its output has opened; one module path per code places both edges
  after the CLK edge, and an unknown trim pin gives an unknown pulse.  The
  latch's model writes a 1 while P is high and a 0 while PN is low, with
  `$setuphold` and `$width` checks and a notifier.  Icarus 13 ignores timing
  checks (it says so when compiling), and annotates no SDF entry with a
  `COND`: `redly/views/sdf.py` turns OpenSTA's SDF into one for Icarus (the
  entries of the code in force, without the condition).  Every model reads
  in Yosys and lints clean in Verilator (`SPECIFYIGN` and `LATCH` switched
  off where a specify block or a latch stands, as the kit's models would
  need).
- Cells stay under 14.7 um wide: one between two taps keeps every diffusion
  within 15 um of a tie (LU.2/LU.3); two of the widest side by side rely on
  the ties of the rows above and below, as the flow's checkerboard of taps
  gives them (the abutment array has a tie row below and above for this).
- **Tap cell** (`tap_2`, two sites): the row's own implant stays 0.38 um
  deep along both rails and the tie islands sit inside, so taps may meet at
  a corner across a rail, or stand in the outermost row, without an implant
  neck.  The substrate tie has room for its contact only with the 0.12 um
  tap enclosure taken along x, which needs two sites.

## The block (make pnr)

`flow/platform/redly_sc7` is an OpenROAD-flow-scripts platform for the
library: our LEF, Liberty, GDS and site, `tap_2` every 14 um in a
checkerboard, fill_1/2/4, the tie cells, tracks on the 0.46 x 0.34 um pin
grid, met1 followpins on the 2.38 um rows with met4/met5 straps.  The
technology LEF, layer parasitics and KLayout layer map are the kit's and the
flow's sky130hd ones, read where they lie.  `flow/designs/redly_pipeline`
places and routes `tests/cases/block/redly_pipeline.v`, written by hand: two
pulse generators (one code from tie cells, one from ports) clock eight pulsed
latches in two ranks, with every delay cell, inverter and buffer between
them, and a delay cell at code 0 before each input latch: a pulsed latch
holds until its pulse closes (about 1 ns after clk at ss), so data from a
stage on the same clock needs that much minimum delay, as between the ranks.  The netlist is the flow's synthesised netlist; the resizer may not
touch its cells, and the pulse nets are left unbuffered (the generators are
sized for them).  The SDC has one clock, on clk: the generators' Liberty makes P and PN pulse
clocks with their opening and closing arcs, so with propagated clocks
OpenSTA times each latch against its characterised pulse at each corner.
The merged GDS is checked by Magic drc(full) and the KLayout
deck, and Magic's extraction is compared by netgen with the routed netlist
(written by OpenROAD with its power connections) over the hand-written CDL.

## Characterisation

Every simulation runs on Magic's parasitic extraction (R and C:
`extract do resistance`, `extresist`, `ext2spice cthresh 0`), never on the
schematic.  Magic names the pieces of a net and orders elements by memory
address, so `redly/char/pex.py` rewrites each netlist in a canonical order,
and each cell is extracted in a Magic session of its own (in a shared one,
`extresist` made a cell's network depend on the cells extracted before it).
Magic also sums a net's fragments in memory order, so the last printed digit
of a value could change between two extractions of one layout (0.0391f
against 0.03911f); values are put on a fixed quantum (0.1 aF, 4 significant
digits of a resistance) before the netlist is named and ordered.
ngspice is held to one thread with `set num_threads=1` in the run folder's
`.spiceinit` (ngspice sets its own OpenMP count of 2, overriding
`OMP_NUM_THREADS`; the second thread spun, and sums in a varying order), so
the Liberty files repeat byte for byte.

Step control: every bench runs `.option method=gear chgtol=1e-18`.  With the
default chgtol (1e-14 C) ngspice's truncation-error test ignores the small
charges of an output into a few fF, steps through its edge at the 20 ps
maximum, and a 22 ps transition read as 30 ps; at 1e-18 the steps follow the
edge and the results lie within 2 % of a run bounded to 5 ps steps.  The
maximum step is 20 ps, or 1/300 of a long transient, whose quiet tail then
costs no more than a short one; it also bounds the interpolation of a slow
edge's 20/80 % crossings (at 100 ps an inverter's 0.5 ns transitions read
up to 27 ps off a run bounded to 2 ps steps, at 20 ps within 4 ps).  The
matrix is factored by KLU and a device whose terminals have not moved is
not evaluated again (`klu bypass=1`): a fifth less time on the trim and
pulse cells, the tables as close to the 2 ps reference as before.
Junction diodes: Magic writes their area and perimeter divided by the scale
squared and by the scale, as ngspice scales a MOSFET's W and L but not a
diode's; `pex.py` writes them in the um^2 and um the kit's subcircuit takes.

- Corners: of the sixteen sky130_fd_sc_hd ships Liberty for (ff_100C_1v65
  ... tt_100C_1v80, named as the kit's), twelve, and the n/p skew corners
  `sf_025C_1v80` and `fs_025C_1v80`, which no kit Liberty covers but the trim
  and pulse cells depend on: one file each, `lib/redly_sc7__<corner>.lib`
  (committed), from the kit model section of
  `libs.tech/combined/sky130.lib.spice` the name gives, its temperature and
  supply.  The sequential benches' fixed windows (the generator's CLK high
  and low times, the latch's recording, storing pulse and constraint span)
  were sized at ss_100C_1v40; cold and at low supply the pfet is slower
  (inv_1 twice as slow at ss_n40C_1v28), and there they are lengthened by
  the corner's pace (`corners.PACE`, inv_1's slower edge over its edge at
  ss_100C_1v40, held to ngspice by `tests/test_corners.py`).  So every cell
  characterises at all eighteen (`redly char --corners all`), but the four
  cold ss corners below 1.60 V (ss_n40C_1v28 ... 1v44) are not committed:
  CI regenerates every committed file on two cores, and with all eighteen
  it ran past its hour; they wait in `TARGETS.md` for a faster
  characterisation.  `redly char --corners tt ss_n40C_1v76 ...` (short or
  full names, `kit`, `all`, `shipped`) characterises some.
- Models: each bench reads the section it needs with every include followed
  and only the devices our netlists use kept (`kit.spice_models`, written
  into the run folder): the same model text, read in a tenth of a second
  instead of three, which was most of a small cell's session.  The Liberty
  files it gives are byte-identical to those from the whole library.
- NLDM tables 5 x 5: input transition 0.01–1.5 ns (20–80 %), load
  0.0005–0.2 pF times the drive; delays 50–50 %.  Pulse generators: both
  outputs loaded together by 0.1–1.2 times their ten-latch load (every
  latch takes both P and PN, so a generator with k latches has both nets
  at about k tenths of it), each output's tables on its own load axis.
  Every input and output pin has its `max_transition` (inputs the slowest
  table slew; P and PN of the latch 0.5 ns, a generator's edges being far
  faster; outputs the slowest transition of their tables) and outputs their
  `max_capacitance`.  A table row (one arc,
  one load) is one transient: the input pulses once per slew, one after the
  other, each edge in a window long enough for the output to settle, with
  the step bound of the shortest single-edge run; one ngspice session per
  cell and corner (`alterparam` + `reset` between rows), `--jobs` at a time
  over all corners at once, longest first, with progress on stderr.  The
  one-arc re-simulation (`make resim`) holds the tables against a bench with
  one edge per transient.  `redly agree OLD NEW` sets every number of two
  Liberty files side by side, for a change of method.
- Latch: the transparent D -> Q arc, the minimum pulse widths and the
  leakage from ideal ramps on P and PN (PN 50 ps after P); the opening arcs
  with pulsegen_2 (widest code) driving P and PN, loaded as by a tenth to
  1.2 times its ten latches, so that the latch gets the edges, edge shapes
  and P-PN skew it gets in a block (with ideal ramps the hold came out
  10-40 ps optimistic against the generator-driven pair).  Setup and hold
  are tabled against D's transition (0.01, 0.3, 1.5 ns) and the closing
  edge's (P's for D rising, PN's for D falling) at the lightest and the
  heaviest of those loads: the P-PN skew grows with the load (40 ps at a
  tenth, 190 ps at 1.2, tt, with the first release's latch) and with it
  the hold to PN (taken at 1.2 alone it was 56 ps optimistic at 0.3); between the two it is linear in the edge
  rate to a few ps (measured at 0.3, 0.6 and 1.0, on the pessimistic side).
  The generator's P and PN at those two loads are recorded (with the latch
  among the load) and every probe of a search replays them into the latch
  alone: the same numbers within 2 ps at half the time.  A replay is a
  behavioural source (`B ... V=pwl(time, ...)`) beside a coarse PWL copy
  that drives nothing: its corners (10 mV thinning) make breakpoints only
  at the edges, where a PWL source with all ~190 recorded points restarted
  the step at each (60 % of a probe's time points).  P's and PN's pin
  capacitance is the charge each draws on the generator's edges.  The
  stored value is set on the storage node at the operating point (`.ic`).
- Searches (setup, hold, minimum pulse width, the generator's minimum CLK
  high and low times) bisect inside ngspice (`char/search.py`) to 1 ps (5
  ps for CLK): the first setup of a table searches the whole window the
  bench can place, the others start from a prediction (the point before
  plus the usual step; a hold from minus its setup plus the usual aperture;
  the light load from the heavy one).  A window whose probes all passed
  (or all failed) has its end tried, and the search goes on beyond it if
  need be; the answer is always a point that passed with a failure within
  the resolution below.  A boundary beyond the bench's limits is refused,
  naming the cell, corner and search.
- Benches: every PWL source's time points must rise at every step (checked
  before ngspice runs, and on its warning): ramps that overlap are drawn by
  ngspice as a step.  Two edges closer than their ramps meet half way in a
  pulse that does not reach the rail.
- Time: `reports/char.md` (wall time, cores, core-seconds per cell-corner
  by family), written by `make char`.
- Pin capacitance from the input charge; internal energy per transition
  (supply energy less C·V² of the load on a rising output); leakage per
  input state with `when` (a supply current below ngspice's resolution,
  abstol = 1 pA, is written as 0: the tie, fill and tap cells); `dont_touch`/`dont_use` on tap, fill and decap.
  Two states of an inverter chain can leak alike to the last digit: in
  dlytrim1_1 (`!A&!T0` and `A&!T0`, 0.146968 nW at ff) flipping A swaps the
  off devices between stages of equal size (and the two trim banks, which
  swing oppositely), so the sums are equal; each state is its own
  operating point in the characterisation deck.  A buffer's cell_rise is
  negative at 1.5 ns input transition and the smallest load at ff
  (buf_2: -0.10 ns): its first stage, an lvt pull-down against a pfet,
  switches well below VDD/2 on a slow rising input, and the fast second
  stage has the output past 50 % before the input gets there; the
  one-edge re-simulation (`make resim`) gives the same.
- An arc whose timing depends on other inputs (the trim cells) is written
  once per state of those inputs, with `when` and the matching `sdf_cond`;
  the Verilog `specify` block carries the same conditional paths.
- Liberty is built and read with **liberty-parser** (T. Kramer, PyPI): its
  groups, attributes and arrays write the file and parse it back for the
  checks, so no Liberty text is typed or parsed by hand here.  **charlib**
  was the other candidate; it is a characteriser that drives its own
  simulations from its own netlists, while redly characterises from its own
  ngspice runs on extracted layouts and needs only a reader and writer.

## The template

All numbers live in `redly/template.py`, derived from the kit's rules:

- height 2.38 um, site `redly_sc7_site` 0.46 x 2.38 um, cell widths whole sites;
- met1 rails 0.48 um, VGND at y = 0 and VPWR at y = 2.38, centred on the edge;
  under each an li1 strip and mcons at every site centre, identical in every
  cell, so neighbours beside or flipped above coincide;
- nfet diffusion 0.235..0.755 um, pfet diffusion 1.35..2.145 um: poly endcaps
  stay 0.105 um (half poly.2) off the edges; the 0.595 um gap between the rows
  holds one row of poly contacts (licon.14 to ndiff, licon.9 to psdm);
- fixed edges: nwell from y = 1.13 (and 0.19 um past the left and right
  edges, so a tie at a row end is enclosed), nsdm below / psdm above
  y = 1.225, lvtn from 0 to 0.94, npc 0.845..1.215;
- signal pins on li1, each holding a via landing centred on a grid point
  (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j); inputs on the y = 1.19 track.

### Device rule

Pull-ups are `sky130_fd_pr__pfet_01v8`, pull-downs `sky130_fd_pr__nfet_01v8_lvt`,
and every cell carries `areaid.standardc` (81/4).  The lvt nfet has no model
bin below W 0.42 um and Magic rejects it there, so lvt pull-downs are drawn at
W >= 0.42 um.  The W 0.36 um allowance of areaid.standardc holds only for the
standard-Vt nfet, which extracts as `sky130_fd_pr__special_nfet_01v8`
(L 0.15–0.18 um, W 0.36–0.42 um); it is used only where a weak device serves
(keepers, feedback).  The generator refuses a device size with no model bin.

## What each package does for us

- **PDKMaster 0.12.1**: the circuit of every cell (its transistors and nets,
  from which the CDL and Verilog views are written), the layout container
  (shapes on the technology's primitives, with nets) and the GDS export
  (`pdkmaster.io.klayout.export2db`).
- **c4m-pdk-sky130 0.2.7**: the sky130 technology PDKMaster draws on: the
  primitives (difftap, poly, li, m1, nsdm, lvtn, areaid_sc, the MOSFETs ...)
  and their GDS layer numbers.  Its technology lacks npc, the tap purpose
  65/44, well pins and text labels; `redly/views/gds.py` adds those.
- **c4m-flexcell 0.4.7**: pinned because c4m-pdk-sky130 imports it; its
  canvas cannot reach this template (it draws a tap row in every cell, li
  rails inside the cell, sizes transistors itself and stops at 2.38 um), so
  cells are drawn directly with PDKMaster's layout API.
- **klayout 0.30.12** (Python module): GDS writing, the check placements and
  the datasheet pictures.
- **liberty-parser 0.0.29** (with lark, sympy, numpy): Liberty writing and reading.
- **matplotlib**: the plots in the reports.

All three PDKMaster packages are served by PyPI at the pinned versions.

## Tools (as used here)

Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, ngspice 45, OpenROAD 26Q2
with OpenSTA 3.1.0, OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys 0.69,
Icarus Verilog 13, Python 3.11;
the sky130A kit in `$PDK_ROOT` (Magic tech version 1.0.493).  Kit files
are used where they lie: `libs.tech/magic/sky130A.magicrc`,
`libs.tech/klayout/drc/sky130A_mr.drc` (with feol, beol and offgrid on),
`libs.tech/netgen/sky130A_setup.tcl`.  All kit paths and tool command lines
are in `redly/kit.py`.

## Layout of the code

```
redly/template.py     the template's numbers and the rules they come from
redly/draw.py         Canvas: PDKMaster circuit + layout, columns of contacts and gates
redly/families/       one module per family (inv, buf, tie, physical: tap fill decap; gates: the logic family's table)
redly/gates/          the stage generator: networks and strips, rows and pads, wiring (route), its search cache
redly/library.py      the cells offered, lookup with clear refusals
redly/views/          one writer per view: gds, lef, netlist (cdl, verilog), datasheet, picture
redly/checks/         drc, lvs, pins (LEF vs layout), xor (vs the kit), pnr (the block), synth (Yosys), the check placements, planted faults
redly/char/           characterisation: pex, ngspice benches, NLDM, function checks, kit comparison (compare_logic: the logic family)
redly/kit.py          kit paths and tool invocations
redly/ci.py           make test: the stages, two at a time, and the summary table
flow/                 the OpenROAD-flow-scripts platform and the block's configuration
tests/cases/          hand-written reference netlists for LVS; block/: the block's netlist; synth/: RTL for make synth
```
