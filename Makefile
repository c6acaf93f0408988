# newtxpll: set-up, the main job and the tests.
#   make setup   the Python environment (.venv) and the Debian packages the project uses
#   make lock    the main job: the whole loop on transistors at typical, both ratios side by
#                side (hours), and the VCO's tuning curves, writing docs/lock_transient.png and
#                docs/tuning.png
#   make test    the tests: pytest, then `signoff run` on each configuration in signoff/
# Block benches while designing (one corner: CORNER=typ|slow|fast):
#   make bench B=vco|divider|bias|pumpcheck|outbuf|refbuf|loop CORNER=typ
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PY := .venv/bin/python
CORNER ?= typ
APT := ngspice python3 python3-venv

.PHONY: setup lock test pytest signoff bench plots clean
setup: .venv/ok
.venv/ok: requirements.txt
	@if ! command -v ngspice >/dev/null || ! /usr/bin/python3 -c 'import venv' 2>/dev/null; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT); fi
	/usr/bin/python3 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt
	touch $@

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	@set -o pipefail; rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c | tee build/signoff-$$(basename $$c .toml).log || rc=1; \
	  tail -1 build/signoff-$$(basename $$c .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' || rc=1; \
	done; exit $$rc

test: pytest signoff-dir signoff
signoff-dir:
	@mkdir -p build

lock: setup
	mkdir -p build/lock build/vco
	scripts/devrun typ build/vco/typ "vco coil" $(PY) benches/vco.py
	scripts/devrun typ build/lock/typ "$(CELLS_loop)" $(PY) benches/loop.py --whole | tee build/lock/typ.out
	$(PY) scripts/plots.py build/vco/typ/tuning.csv build/lock/typ docs

bench: setup
	scripts/devrun $(CORNER) build/$(B)/$(CORNER) "$(CELLS_$(B))" $(PY) benches/$(B).py

CELLS_vco := vco coil
CELLS_divider := div23_cml cml2cmos cmos2cml div23_tspc retime
CELLS_bias := bias cp lf
CELLS_pumpcheck := pfd cp lf bias
CELLS_outbuf := outbuf
CELLS_refbuf := refbuf div4
CELLS_loop := bias refbuf pfd cp lf vco coil div23_cml cml2cmos cmos2cml div23_tspc retime div4 outbuf

clean:
	rm -rf build
