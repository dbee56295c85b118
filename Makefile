# baylinkpostamp: tables, layout, typical-corner benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/postamp.toml
BENCHES := ac steps eye hd3 psrr power startup settling fvf_loop cmfb_loop servo_loop noise op bias model
PACKAGES := numpy scipy gdstk matplotlib
RUN ?= build/signoff/postamp

.PHONY: all deps tables sizing layout model picture datasheet model-records typical test check signoff pending mirror-study crossed-study flatness-codes clean

all: typical

# Python packages the scripts import, and patch for the sign-off's planted faults
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@command -v patch >/dev/null || { apt-get update -qq && apt-get install -y -qq --no-install-recommends patch; }

# gm/ID tables from ngspice sweeps of the kit's devices (built, never committed)
tables: deps build/sizing/nfet_01v8_tt.npz

build/sizing/nfet_01v8_tt.npz: sizing/sweep.py sizing/kit.py
	$(PYTHON) sizing/sweep.py

sizing: tables
	$(PYTHON) sizing/cell.py
	$(PYTHON) sizing/bias.py
	$(PYTHON) sizing/servo.py

# unit cell: GDS from the script, signoff's extraction, fingers folded back into devices
layout: deps build/extracted/postamp_cell.folded.spice

build/gds/postamp_cell.gds: layout/postamp_cell.py layout/draw.py
	$(PYTHON) layout/postamp_cell.py

build/extracted/postamp_cell.spice: build/gds/postamp_cell.gds circuit/postamp_cell.spice circuit/postamp_cmfb.spice circuit/postamp_select.spice
	$(SIGNOFF) extract signoff/postamp_cell.toml postamp_cell

build/extracted/postamp_cell.folded.spice: build/extracted/postamp_cell.spice layout/fold.py
	$(PYTHON) layout/fold.py $< $@

# behavioural model (OpenVAF), loaded by the sign-off through [spice] osdi
model: build/model/postamp.osdi

build/model/postamp.osdi: model/postamp.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the committed picture of the layout (KLayout's Python)
picture: build/gds/postamp_cell.gds
	$${PYTHON_EXE:-python3} layout/picture.py build/gds/postamp_cell.gds doc/layout.png

# datasheet curves, noise contributors and table of characteristics from one sign-off run's outputs
datasheet: deps
	$(PYTHON) doc/curves.py $(RUN) --folder doc/datasheet --table doc/datasheet.rst

# main job: every bench at the typical corner, figures printed
typical: sizing layout model
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# measurement code and generated files
test: deps
	$(PYTHON) -m unittest discover -s tests
	$(PYTHON) benches/stimulus.py --check

# what CI runs: build, tests, the open items and the whole sign-off
# A configuration passes with SIGNOFF PASS, or with SIGNOFF OPEN, which signoff gives only when
# everything that failed stands in signoff/pending.
check: sizing layout model test pending signoff

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)'; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# supply rejection with mismatch on the mirror array alone, at every corner
mirror-study:
	$(PYTHON) benches/mirror_only.py
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  $(SIGNOFF) sim study/mirror_mismatch.toml psrr --corner $$corner | grep '^row' || exit 1; done

# records too long for CI, on the model fitted at each corner: HD3 to 600 mVppd, a PRBS15 eye
model-records: deps layout model
	$(PYTHON) benches/model_records.py --output doc/model_records.rst

# rows at the crossed corners, shortest benches only, on the schematic
crossed-study:
	@$(SIGNOFF) sim study/crossed_corners.toml ac op bias fvf_loop cmfb_loop servo_loop --samples 0 -j 3 | grep '^row'

# flatness at the inner gain codes, tt over 3 supplies and 3 temperatures, extracted cell, recorded
flatness-codes: layout model
	@$(SIGNOFF) sim study/gain_codes.toml ac -j 3 > build/flatness-codes.log; status=$$?; \
	{ echo "Flatness at the inner gain codes: figures and rows printed by make flatness-codes on commit $$(git rev-parse --short HEAD)"; \
	  grep '^ac \|^row' build/flatness-codes.log; } > doc/flatness_codes.txt; cat doc/flatness_codes.txt; exit $$status

clean:
	rm -rf build
