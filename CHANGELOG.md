# Changelog

All notable changes to redly_sc7 are written here.  The format follows
[Keep a Changelog](https://keepachangelog.com/en/1.1.0/) and versions follow
[Semantic Versioning](https://semver.org/spec/v2.0.0.html).  `make release`
tags the version in `VERSION` once `TARGETS.md` lists no unmet figure; until
then everything stands under Unreleased.

## [Unreleased]

### Added
- `conb_1` (issue 14): HI and LO in three sites (1.38 um, 0.87x the kit's
  conb_1), each through an n+ poly resistor (sky130_fd_pr__res_generic_po,
  W 0.33 L 0.63 um) from its rail; no transistor form holds 10 kOhm in three
  sites.  Every view, a hand-written LVS reference, DRC clean between taps
  and in the abutment array (which now reaches poly.9 of poly resistors),
  the tie hold on both outputs at tt and ss.  The tie-area figure measures
  it.  Liberty at every shipped corner.
- Every cell characterises at every corner sky130_fd_sc_hd ships and sf/fs
  (issue 13): the sequential benches' fixed windows are lengthened by the
  corner's measured pace (`corners.PACE`, `tests/test_corners.py`), which
  was all the five ss corners at -40 C below 1.76 V lacked.  Of those,
  ss_n40C_1v60 ships (fourteen Liberty files); the four below 1.60 V do not
  yet, since CI regenerates every committed file and eighteen took it past
  its hour.  The trim verification's cold ss corner is now ss_n40C_1v60
  (the signoff ss supply at -40 C) instead of ss_n40C_1v76.
- The logic family (issue 14): nand2/nor2 (drives 1 2), nand3/nor3,
  nand4/nor4, and2/and3/or2/or3, aoi21/oai21, a21o/o21a, xor2, xnor2, mux2,
  mux2i, maj3 (drive 1), clkinv and clkbuf (1 2 4 8) and the fixed hold
  delay dly (1 2 4), drawn by one stage generator (`redly/gates`) from a
  table of stages (`redly/families/gates.py`), each with every view, a
  hand-written LVS reference, DRC clean between taps and in the abutment
  array, the function check at tt and ss, Liberty at the shipped corners.
  Not yet in the library (TARGETS.md): nand4_4, nor4_4, xnor2_2, mux2i_2,
  mux2_4, ha, fa (not wired yet), dfxtp, dfrtp, and thirty drawn
  cells (the other drives, aoi22/oai22) held out while their
  characterisation would take CI past its hour.
- `make synth`: Yosys maps RTL onto redly alone (an 8-bit adder proven equal
  to its RTL with Yosys equiv; the counter and ORFS's gcd wait for a
  flip-flop) beside sky130_fd_sc_hd; `reports/synth.md`.
- `make compare-logic`: every logic cell beside its sky130_fd_sc_hd namesake
  on one bench after extraction (area, input capacitance, FO4 delay per pin
  and edge, energy, leakage), tt and ss; `reports/compare_logic.md`.
- Damage: nand3 with A and C swapped (LVS), mux2 with its inner node Sb cut
  (LVS and the function check).
- `diode_2`: an antenna diode (n+ to p-well under areaid.diode), LEF
  `CLASS CORE ANTENNACELL` for the router's antenna repair, with every view,
  its LVS reference and a stated check (reverse leakage, forward conduction).
- `make pair`: pulsegen_2 and ten plat_1 timed by OpenSTA from the Liberty
  against ngspice on the extracted cells, tt ss ff, every code, both data
  values.
- Liberty: the pulse generator's P and PN as pulse clocks (`pulse_clock`)
  with an opening and a closing arc per code from CLK's rising edge, its
  function a self-clearing flop (Yosys reads it); CLK's minimum high and
  low times; trim pins' capacitance; `max_transition` on every pin and
  `max_capacitance` on every output.  The latch: Q rises from P and falls
  from PN, D rising constrained to P's closing edge and D falling to PN's,
  minimum pulse widths on both, PN's capacitance, leakage per stored value.
- Verilog: the pulse generator's edges on module paths per code (an SDF
  moves them; an unknown trim pin gives an unknown pulse), the latch's
  `$setuphold` and `$width` with a notifier; every model reads in Yosys and
  lints clean in Verilator; `redly.views.sdf` makes OpenSTA's SDF usable by
  Icarus (which annotates no `COND` entry); tests of both.
- Liberty at eleven of the sixteen corners sky130_fd_sc_hd ships (named as
  the kit's; the five at ss -40 C and 1.28-1.60 V stay out while the latch
  cannot write there, a row of `TARGETS.md`) and at the skew corners
  sf_025C_1v80 and fs_025C_1v80; the trim verification
  at tt, ss, ff, sf, fs and the -40 C / 100 C extremes of ss and ff; the ORFS
  platform's corners tt, ss, ff and the block's STA at all three.
- `redly agree OLD NEW`: every number of two Liberty files side by side.
- LEF: antenna data on every signal pin (trim pins, generator outputs),
  `USE CLOCK` on the clock inputs (pulsegen CLK, plat P and PN); the pin check
  compares pins and OBS with the drawn li1/met1 and checks antenna data and
  the pin grid on the built LEF.
- The figures list: `targets.toml`, rendered to `TARGETS.md` by `make targets`
  from the reports (area, verify, compare, char); printed by every CI run;
  `make release` refuses while it holds a row.  `VERSION` and this file.
- `make test` fails when any test is skipped or xfailed.
- `reports/char.md`: characterisation wall time, cores, and core-seconds per
  cell-corner by family.
- Trim verification at tt, ss and ff, with the trim-authority table (pulse
  width over the latch's minimum pulse width per code).
- `reports/area.md`: the pulsed pair and the latch per bit beside dfxtp_1 and
  dlxtp_1.

### Changed
- The latch's replayed P and PN are behavioural sources with a coarse PWL
  copy marking their edges: plat_1 and plat_2 characterise in about two
  thirds of the time, every table point within 2 % of the all-breakpoint
  replay at the thirteen corners shipped before (largest: plat_2's D-rise
  hold at ff_100C_1v95, -98.1 to -96.4 ps).
- The abutment array checks every cell against a cell of every edge class
  of a half-reach strip on each side (all 87 drawn logic, trim and physical
  cells: 6 left and 4 right classes, 1759 cells a row) instead of every
  class against every class.
- Extraction runs `jobs` Magic sessions at a time and keeps each netlist
  under a hash of the GDS, the cell and the extraction code
  (`build/.cache/pex`), so the checks of one run share it.
- `diode_2` carries the lvtn band (an lvt diode): without it, lvtn met a
  neighbour's corner to corner across the next row's rail.
- plat_1 and plat_2 redrawn with a clocked keeper: the keeper's pfets are
  gated off by P and its nfets by PN, so the writer never fights it, and a
  forward inverter of its own feeds it (fed from Q, a slowly loaded Q gave
  the old value back when the pulse closed).  Twelve minimum-length
  transistors in one strip per row: plat_1 10.95 um^2 (was 21.9; 0.73x
  dlxtp_1), plat_2 12.0 um^2; the latch writes at all sixteen kit corners
  (0.55 ns or less at ss_n40C_1v28, where the long keeper needed 2.4 ns).
  P and PN each carry a writer gate and a keeper gate (1.5 and 1.8 fF at tt,
  were 0.9 and 3.4).
- The trim verification checks capture at every code whose pulse is at
  least 1.25x the latch's minimum pulse width, and setup and hold at the
  working code (the narrowest of those: the code a user sets at a corner),
  each generator on trim sources of its own; below the band a code need
  not capture.  The pulse over the minimum width is taken pin by pin, as
  OpenSTA checks it: P's high width over `min_pulse_width_high`, PN's low
  width over `min_pulse_width_low`, the smaller counting.  The kit
  comparison, the Monte Carlo and `make pair` use the same code (the pair
  compares the working code and wider at each corner).
- The pulse generators' nominal loads follow the new latch (P 1.6 fF and
  PN 1.9 fF per latch, were 1.0 and 3.6).  The minimum CLK high and low
  times hold the pulse to its own peak after long CLK levels, not to 0.9
  of VDD (a narrow pulse at ff need not reach the rail).
- A met1 hop puts li1 under its mcon where the column it lands on stops
  short (ct.4, found by KLayout on a trial pulse generator with narrower
  capacitor units).
- The latch's opening arcs, setup and hold are characterised with the pulse
  generator driving P and PN (its real edges and P-PN skew; with ideal ramps
  the hold was 10-40 ps optimistic); setup and hold tables are indexed by
  D's transition (0.01 to 1.5 ns) and the closing edge's (the generator at
  a tenth and at 1.2 of its ten-latch load: the P-PN skew grows with the
  load, and a hold taken at one load was up to 56 ps optimistic at
  another), searched on the latch alone with the generator's recorded P
  and PN.  P's and PN's capacitance is the charge each draws on the
  generator's edges.  A search that ends on its window is refused.
- The pulse generator's two outputs are loaded together in characterisation
  (a latch loads both) and PN's nominal load is the latches' real 3.6 fF
  each; its `max_capacitance` covers it.
- Every bench: KLU and device bypass (a fifth less time for the trim and
  pulse cells at equal accuracy against a 2 ps step bound).
- Magic's diode area and perimeter written in the units ngspice and the
  kit's models take.
- Characterisation: the kit's model section pruned to our devices (same
  text, byte-identical results, 3 s less per session); the five slews of a
  table row in one transient; latch setup/hold searches start near the point
  before; one pool over every cell and corner, with progress.  Pulse
  generator leakage from the operating point (the transient's tail was still
  settling).
- No import circles: `redly/files.py` holds the writers and `liberty_path`,
  `DesignError` lives with the template numbers.

### Fixed
- Characterisation is deterministic: the RC reduction followed the hash
  order of a set (Liberty differed between runs in the last digits).
- The pulse generator's characterisation CLK at 1.5 ns slew: its ramps
  overlapped its 2 ns high time, which ngspice drew as a step, and the
  supply-energy windows cut its edges short (negative CLK rise energy at
  ss_100C_1v40).  CLK now stays at VDD for 2 ns between its ramps.  The
  latch's P -> Q energy window now holds Q's whole edge (its rise_power was
  negative at 0.07 and 0.2 pF).  Every bench refuses a PWL source whose time
  points do not rise, and edges closer than their ramps meet in a triangle.
- The searches' bisection: a search that ran out of widenings returned its
  last, grown and unsearched, window end as a measurement without the bound
  flag (a latch hold of +2.925 ns, the bench's limit, in a trial at 0.6 of
  the generator's load).  A window whose probes all agree now has its end
  tried; the answer is always a point that passed.

### Earlier work (before this file)
- The first release's cells: inv 1/2/4/8, buf 2/4, tiehi/tielo, tap_2,
  fill 1/2/4, decap 4/8, dlytrim1..3 in drives 1/2/4, pulsegen 2/4, plat 1/2,
  every view, Liberty at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 from
  our own ngspice runs on Magic-extracted netlists, the routed block
  redly_pipeline and CI.
