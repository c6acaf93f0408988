# newtxpll
#   make setup        Debian packages and the Python environment (.venv)
#   make lock         the main job: the loop bench at typical and the vco bench at every corner
#                     through `signoff sim`, writing doc/lock_transient.png and doc/tuning.png
#   make test         pytest, the drawn cell's wide-line spaces (make widespace), then
#                     `signoff run` on each configuration in signoff/
#   make lock-whole   the whole loop on transistors to 0.3 us at typical, doc/lock_whole.png
#                     (about 20 minutes)
#   make logic        the control logic's bench (cocotb in Icarus around the model), about 20 s
#   make logic-params RUN=build/m-typ/spec/model/typ
#                     the logic bench's loop parameters from a model bench run folder
#   make noise-plot   doc/phase_noise.png from the noise sources measured at slow (NOISE_CORNER=typ
#                     or fast for another corner, under build/noise/)
#   make crossings    the divider bench at slow transistors and -40 C, both supply ends
#                     (benches/crossings.toml, about 20 minutes on eight cores)
#   make bench B=vco|divider|bias|pumpcheck|replica|outbuf|refbuf|loop CORNER=typ|slow|fast
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PY := .venv/bin/python
CORNER ?= typ
APT := ngspice libngspice0 iverilog yosys magic git python3 python3-venv

.PHONY: setup lock lock-whole crossings logic logic-params noise-plot test pytest signoff bench layout widespace extracted layout-png clean
setup: .venv/ok
.venv/ok: requirements.txt
	@if ! command -v ngspice >/dev/null || ! ldconfig -p | grep 'libngspice\.so\.0 ' >/dev/null || ! command -v iverilog >/dev/null || ! command -v yosys >/dev/null || ! command -v magic >/dev/null || ! command -v git >/dev/null || ! /usr/bin/python3 -c 'import venv' 2>/dev/null; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT); fi
	/usr/bin/python3 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt
	touch $@

pytest: setup
	$(PY) -m pytest -q tests

# every configuration side by side: the machine's slot pool (pllmeas/cores.py) keeps their
# simulators within its cores, and the drawn cell's DRC and LVS fill the loop benches' gaps
signoff: setup
	@mkdir -p build; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); \
	  ( t0=$$(date +%s); signoff run $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc; \
	    echo "$$(( $$(date +%s) - t0 ))" > build/signoff-$$n.wall ) & \
	done; wait; rc=0; \
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); echo "== signoff run $$c ($$(cat build/signoff-$$n.wall) s)"; \
	  cat build/signoff-$$n.log; \
	  test "$$(cat build/signoff-$$n.rc)" = 0 || rc=1; \
	  tail -1 build/signoff-$$n.log | grep -qE '^SIGNOFF (PASS|OPEN)' || rc=1; \
	done; \
	echo "== each bench's wall and CPU time, by run folder"; \
	find build/signoff -name command.log | sort | while read -r f; do \
	  grep -hE '^[a-z0-9 ]+: [0-9.]+ s wall, [0-9.]+ s CPU$$' "$$f" | sed "s|^|$${f%/command.log}: |"; \
	done; exit $$rc

test: pytest signoff-dir layout widespace extracted signoff
signoff-dir:
	@mkdir -p build

# the drawn PFD and pump: Magic draws it from the kit's generators, then EXTBlock goes on its rppd
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/gds/pfdcp.gds
build/gds/pfdcp.gds: layout/pfdcp.tcl layout/extblock.py .venv/ok
	rm -rf build/layout && mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pfdcp.tcl \
	  < /dev/null > magic.log 2>&1
	@test -s build/layout/pfdcp.gds || { tail -20 build/layout/magic.log; exit 1; }
	$(PY) layout/extblock.py build/layout/pfdcp.gds $@

# the kit's wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f), which the kit's deck never pairs
# between two separate lines of one layer
widespace: build/gds/pfdcp.gds
	$(PY) layout/widespace.py $< --cell pfdcp

# Magic's extraction with like fingers merged, so that the loop's benches run in their time
extracted: build/extracted/pfdcp_merged.spice
build/extracted/pfdcp_merged.spice: build/gds/pfdcp.gds layout/merge_fingers.py circuits/pfd.sp circuits/cp.sp circuits/pfdcp.sp
	@# signoff extract refuses a configuration whose extracted file is not there yet
	grep -v '^extracted = ' signoff/pfdcp.toml > build/pfdcp-magic.toml
	signoff extract build/pfdcp-magic.toml pfdcp
	$(PY) layout/merge_fingers.py build/extracted/pfdcp.spice $@

layout-png: build/gds/pfdcp.gds
	$(PY) scripts/layout_png.py $< doc/layout.png \
	  "drawn by layout/pfdcp.tcl (make layout), rendered by scripts/layout_png.py"

lock: setup
	signoff sim signoff/newtxpll.toml vco --corner typ,slow,fast --out build/tuning
	@# signoff sim also asks lock_corners at typical and may end non-zero on another row
	signoff sim signoff/newtxpll.toml loop --corner typ --out build/lock | tee build/lock.log || true
	$(PY) scripts/plots.py tuning doc/tuning.png build/tuning/spec/vco/typ \
	  build/tuning/spec/vco/slow build/tuning/spec/vco/fast
	$(PY) scripts/plots.py lock doc/lock_transient.png build/lock/spec/loop/typ
	grep -q '^row lock_typ, met' build/lock.log

lock-whole: setup
	scripts/devrun typ build/lock-whole "$(call files,$(CELLS_loop))" $(PY) benches/loop.py --whole \
	  --t-stop 0.3e-6 | tee build/lock-whole.out
	$(PY) scripts/plots.py whole doc/lock_whole.png build/lock-whole

crossings: setup
	signoff run benches/crossings.toml

logic: setup
	signoff sim signoff/newtxpll.toml logic --out build/logic/run

# the logic bench's loop parameters from a model bench run folder, e.g.
# make logic-params RUN=build/m-typ/spec/model/typ
logic-params: setup
	@test -n "$(RUN)" || { echo "make logic-params RUN=<model bench run folder>"; exit 2; }
	$(PY) scripts/logic_params.py $(RUN)

# the jitter row is the slow corner's; NOISE_CORNER=typ or fast gives the same figures there
NOISE_CORNER ?= slow
NOISE_PNG = $(if $(filter slow,$(NOISE_CORNER)),doc/phase_noise.png,build/noise/$(NOISE_CORNER)/phase_noise.png)
noise-plot: setup
	@# signoff sim also judges rows that the model bench prints, and may end non-zero on one of
	@# them; the fitted parameters must be there
	signoff sim signoff/newtxpll.toml model --corner $(NOISE_CORNER) --out build/noise-model || \
	  test -s build/noise-model/spec/model/$(NOISE_CORNER)/params_32.json
	scripts/devrun $(NOISE_CORNER) build/noise/$(NOISE_CORNER) "$(call files,$(CELLS_loop))" \
	  $(PY) scripts/noise_plot.py measure \
	  --params build/noise-model/spec/model/$(NOISE_CORNER)/params_32.json
	$(PY) scripts/noise_plot.py plot build/noise/$(NOISE_CORNER)/noise_sources.json $(NOISE_PNG)

bench: setup
	scripts/devrun $(CORNER) build/$(B)/$(CORNER) "$(call files,$(CELLS_$(B)))" $(PY) benches/$(B).py

# devrun reads one file a cell, and pfdcp's schematic instantiates pfd and cp from their own
PARTS_pfdcp := pfd cp
files = $(strip $(foreach c,$(1),$(PARTS_$(c)) $(c)))

CELLS_vco := bias vco coil div23_cml outbuf
CELLS_vconoise := vco coil
CELLS_divider := bias vco coil div23_cml cml2cmos cmos2cml div23_tspc div23_tspc_fast retime outbuf
CELLS_bias := bias pfdcp lf
CELLS_pumpcheck := pfdcp lf bias
CELLS_replica := pfdcp
CELLS_outbuf := outbuf
CELLS_refbuf := refbuf div4
CELLS_loop := bias refbuf pfdcp lf vco coil div23_cml cml2cmos cmos2cml div23_tspc div23_tspc_fast retime div4 outbuf

clean:
	rm -rf build
