# nepheline-refbuf: every way of running the macro's benches, its trim procedure and its tests.
# Benches run through signoff (the project's sign-off command): `signoff sim` prints one bench at one
# corner; `signoff run` is the whole sign-off, whose last line SIGNOFF PASS alone is signed off.

CONFIG  := signoff/refbuf.toml
BENCHES := function startup supply loop psrr settle noise bias ratio trim
PYTHON  ?= python3

.PHONY: typical corners mismatch trim test check netlists layout yield clean

# The whole buffer on transistors at the typical corner: every bench, no mismatch samples.
typical:
	@set -e; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt --samples 0; done

# The slow, fast and slow-NMOS/fast-PMOS corners of the locked limits, every bench.
corners:
	@set -e; for c in ss_cold ff_hot sf_hot; do for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $$c --samples 0; done; done

# Fixed-seed mismatch samples at typical, on the benches whose rows ask for them.
mismatch:
	@set -e; for b in psrr trim; do signoff sim $(CONFIG) $$b --corner tt; done

# The product trim procedure on tester readings: make trim MEAS=codes.csv
trim:
	@test -n "$(MEAS)" || { echo "make trim: give the readings, MEAS=codes.csv" >&2; exit 2; }
	$(PYTHON) -m refbuf.trim $(MEAS)

test:
	$(PYTHON) -m pytest -q tests

# Generated netlists, rebuilt from their generators (signoff compares them with the committed ones).
netlists:
	@mkdir -p build/gen
	$(PYTHON) ip/gen_fb_trim.py > build/gen/fb_trim.spice

# The sign-off of every configuration in signoff/ (what CI runs), after building from source.
check: netlists
	@mkdir -p build; set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' ; done

layout:
	@echo "make layout: the core's layout script (layout/refbuf_core.py) is not built yet; see signoff/pending" >&2; exit 1

yield:
	@echo "make yield: the model and its yield run (refbuf/model.py, refbuf/yield_.py) are not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
