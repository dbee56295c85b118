# baylinkpostamp: tables, typical-corner benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/postamp.toml
BENCHES := ac eye hd3 psrr power startup fvf_loop cmfb_loop servo_loop noise op bias

.PHONY: all tables sizing typical test check signoff pending mirror-study crossed-study clean

all: typical

# gm/ID tables from ngspice sweeps of the kit's devices (built, never committed)
tables: build/sizing/nfet_01v8_tt.npz

build/sizing/nfet_01v8_tt.npz: sizing/sweep.py sizing/kit.py
	$(PYTHON) sizing/sweep.py

sizing: tables
	$(PYTHON) sizing/cell.py
	$(PYTHON) sizing/bias.py
	$(PYTHON) sizing/servo.py

# main job: every bench at the typical corner, figures printed
typical: sizing
	@for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# measurement code and generated files
test:
	$(PYTHON) -m unittest discover -s tests
	$(PYTHON) benches/stimulus.py --check

# what CI runs: build, tests, the whole sign-off and the open items
check: sizing test signoff pending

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

# rows at the crossed corners, shortest benches only, on the schematic
crossed-study:
	@$(SIGNOFF) sim study/crossed_corners.toml ac op bias fvf_loop cmfb_loop servo_loop --samples 0 -j 3 | grep '^row'

clean:
	rm -rf build
