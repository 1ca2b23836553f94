# redly_sc7: `make` builds the library, `make test` runs every check.
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
REDLY  := $(VENV)/bin/redly
OUT    ?= build

.PHONY: all lib test drc lvs func sta pair resim verify char compare compare-logic mc pnr xor pins unit damage regen area targets release liberty update synth clean

all: lib

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@# the `redly` entry point of pyproject.toml, without a wheel build: the
	@# checkout goes on the venv's path and a launcher into its bin/
	echo "$(CURDIR)" > "$$($(PY) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/redly.pth"
	printf '#!%s\nfrom redly.cli import main\nmain()\n' "$(abspath $(PY))" > $(VENV)/bin/redly
	chmod +x $(VENV)/bin/redly
	touch $@

# every view of every cell into $(OUT)/ (GDS, .mag, LEF, Verilog, CDL, datasheets)
lib: $(VENV)/.installed
	$(REDLY) build --out $(OUT)

drc: lib
	$(REDLY) check drc --out $(OUT) --report reports/drc.txt

lvs: lib
	$(REDLY) check lvs --out $(OUT) --report reports/lvs.txt

# every LEF pin on its drawn, labelled shape; SIZE equal to the boundary
pins: lib
	$(REDLY) check pins --out $(OUT) --report reports/pins.txt

# KLayout XOR of diff, poly and met1 of every cell against every sky130_fd_sc_hd cell
xor: lib
	$(REDLY) check xor --out $(OUT) --report reports/xor.txt

# function against the Verilog models at tt and ss (needs the views: lib)
func: lib
	$(REDLY) check func --out $(OUT) --report reports/function.txt

# OpenSTA reads every committed Liberty file and times a chain of cells
sta: $(VENV)/.installed
	$(REDLY) check sta --out $(OUT) --report reports/sta.txt

# pulsegen_2 and ten plat_1 in OpenSTA (the committed Liberty) against ngspice, tt ss ff, every code
pair: lib
	$(REDLY) check pair --out $(OUT) --report reports/pair.md

# one arc per cell re-simulated against the committed tt Liberty
resim: lib
	$(REDLY) check resim --out $(OUT) --report reports/resim.txt

# every code of every trim cell at tt and ss, one ngspice session per corner: monotonic
# delays and pulse widths, the narrowest pulse captures, negative setup, 20-cycle hold
verify: lib
	$(REDLY) check verify --out $(OUT) --report reports/verify.md

# characterise every corner into lib/*.lib, then the report beside sky130_fd_sc_hd
char: lib
	$(REDLY) char --out $(OUT) --report reports/char.md
	$(REDLY) compare --out $(OUT) > /dev/null

# the Liberty files again from the data make char saved, after a change of the writer alone
liberty: $(VENV)/.installed
	$(REDLY) char --out $(OUT) --rewrite

# mismatch Monte Carlo of the pulse width (100 runs per code, tt and ss)
mc: lib
	$(REDLY) mc --out $(OUT) --report reports/mc.md

# the block redly_pipeline through OpenROAD-flow-scripts; STA tt/ss, DRC and LVS of the merged GDS
pnr: lib
	$(REDLY) pnr --out $(OUT) --report reports/pnr.md

compare: lib
	$(REDLY) compare --out $(OUT) > /dev/null

# the logic family beside its sky130_fd_sc_hd namesakes at tt and ss, one bench: area, pin
# capacitance, FO4 delay per pin and edge, energy, leakage; reports/compare_logic.md
compare-logic: lib
	$(REDLY) compare --logic --out $(OUT) > /dev/null

unit: $(VENV)/.installed
	$(PY) -m pytest -q tests/test_build.py tests/test_targets.py tests/test_models.py tests/test_shape.py tests/test_synth.py tests/test_sdf.py tests/test_bench.py tests/test_search.py tests/test_gates.py tests/test_pex.py tests/test_arrays.py tests/test_corners.py

# damaged copies, each caught by the check a user would expect to catch it
damage: lib
	$(PY) -m pytest -v -s -p no:cacheprovider tests/test_faults.py tests/test_char.py

# full re-characterisation into build/regen; the committed lib/*.lib and LEF must equal it
# (its own build folder, so it can run beside the other checks)
regen: $(VENV)/.installed
	$(REDLY) build --out $(OUT)/regen --no-pictures
	$(REDLY) char --out $(OUT)/regen --libdir $(OUT)/regen/lib --report $(OUT)/regen/char.md
	cmp lib/redly_sc7.lef $(OUT)/regen/lib/redly_sc7.lef
	for f in lib/*.lib; do cmp $$f $(OUT)/regen/lib/$$(basename $$f) || exit 1; done
	@echo "regen: lib/redly_sc7.lef and lib/*.lib equal the regenerated ones"

# adder8, counter8 and ORFS's gcd through Yosys onto redly (LIBERTY=, default the committed
# tt) and sky130_fd_sc_hd: cells, area, and the mapped netlist proved equal to its RTL
synth: lib
	$(REDLY) check synth --out $(OUT) --report reports/synth.md $(if $(LIBERTY),--liberty $(LIBERTY))

area: $(VENV)/.installed
	$(REDLY) report area --out reports/area.md > /dev/null

# the figures not yet met, measured from the reports; writes TARGETS.md
targets: $(VENV)/.installed
	$(REDLY) targets

# tag vVERSION; refused while targets.toml holds an unmet figure or the tree is not clean
release: $(VENV)/.installed
	$(REDLY) release

# every stage below, two at a time, with a summary table
test: $(VENV)/.installed
	$(PY) -m redly.ci

# copy the small views that are committed (the library LEF) from a fresh build
update: lib
	cp $(OUT)/lib/redly_sc7.lef lib/redly_sc7.lef

clean:
	rm -rf $(OUT)
