# fuku-tiles: entry points. `make channel` and `make test` are the two set-up commands.
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
SIGNOFF  ?= signoff

.PHONY: all channel views prims test tcltest pytest venv signoff signoff-prims signoff-sweep signoff-channel \
        kitarea docs checks pending clean devices model model-check

all: channel

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.done

# The primitives of prims/catalog.tcl: build/mag/<cell>.mag and <cell>.spice.
prims:
	mkdir -p build/mag
	rm -f build/mag/catalog.done build/mag/sweep.done
	$(MAGIC) prims/build.tcl </dev/null
	test -f build/mag/catalog.done
	test -f build/mag/sweep.done
	@diff <(sed -n 's/^ *"\(fuku_[a-z0-9_]*\)",$$/\1/p' signoff/sweep.toml) build/mag/sweep.done \
	  || { echo "prims: signoff/sweep.toml does not list the cells of prims/sweep.tcl"; exit 1; }

# Step 1: the kit's MOS figures at each corner, design/model/devices.json (committed, generated).
devices: venv
	$(PYTHON) design/model/devices.py

# Step 1: the ENC and optimum-split model; prints it and writes docs/model.md and its PNG.
model: venv
	$(PYTHON) design/model/model.py

# Step 1's second simulation: .noise ENC of one nfet_01v8_lvt against the model, within 10 %.
model-check: venv
	$(PYTHON) design/model/enc_point.py

# Netlist and layout of fuku_channel from the committed sizes.json (DR-1). Not built yet.
views: prims
	@echo "fuku_channel: not built yet (views are the primitives only)"

channel: prims views
	@echo "fuku_channel: not built yet; the open list:"
	@cat signoff/pending

# Magic exits 0 on an uncaught error: the tests write build/tcltest.done only when all pass.
tcltest:
	rm -f build/tcltest.done
	$(MAGIC) tests/run.tcl </dev/null
	test -f build/tcltest.done

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff-prims: prims
	$(SIGNOFF) run signoff/primitives.toml

# the sweep's cells through drc, lvs and pex only: it adds no row of the specification
signoff-sweep: prims
	$(SIGNOFF) run signoff/sweep.toml --only drc,lvs,pex

signoff-channel: views
	$(SIGNOFF) run signoff/channel.toml

signoff: signoff-prims signoff-sweep signoff-channel

# The kit's own device generators for the same devices, for docs/primitives.md.
kitarea: prims
	mkdir -p build/kit
	$(MAGIC) prims/kitarea.tcl </dev/null

# docs/primitives.md from the last `make signoff-prims` and the kit's areas; fails on a stale report.
docs: kitarea
	tclsh prims/docgen.tcl > build/primitives.md
	mv build/primitives.md docs/primitives.md

# Own checks beside signoff: the docs generator, the GDS box, the benches (tests/).
checks: signoff-prims
	tclsh tests/test_docgen.tcl
	bash tests/test_gdsbox.sh
	bash tests/test_pairbench.sh
	bash tests/test_mirrorbench.sh
	bash tests/test_mimcap.sh
	bash tests/test_resunit.sh

test: tcltest pytest prims views signoff checks

pending:
	@cat signoff/pending

clean:
	rm -rf build/mag build/kit build/signoff
