CONFIG  := signoff/refbuf.toml
BENCHES := function startup wake wake_modes supply loop psrr settle noise bias ratio margin trim
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
YIELD_JOBS ?= 3
PARTS   ?= 10000
SEED    ?= 1
READING_NOISE_UV ?= 0

.PHONY: typical corners mismatch crossings plots trim test check netlists layout rules wires yield clean

# every bench at tt in one run, then the results table
typical:
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

corners:
	signoff sim $(CONFIG) $(BENCHES) --corner ss_cold,ff_hot,sf_hot --samples 0 -j $(JOBS) --out build/corners
	@cat build/corners/spec/table.md

mismatch:
	signoff sim $(CONFIG) psrr trim --corner tt -j $(JOBS) --out build/mismatch
	@cat build/mismatch/spec/table.md

# crossings of process, supply, temperature and passives; not part of CI
crossings:
	signoff run tb/crossings.toml --only spec -j $(JOBS) --out build/crossings
	@cat build/crossings/spec/table.md

# datasheet curves at four corners
plots:
	signoff sim $(CONFIG) loop psrr noise settle wake trim model --corner tt,ss_cold,ff_hot,sf_hot --samples 0 -j 3 --out build/plots
	$(PYTHON) doc/plots.py build/plots

trim:
	@test -n "$(MEAS)" || { echo "make trim: give the readings, MEAS=codes.csv" >&2; exit 2; }
	$(PYTHON) -m refbuf.trim $(MEAS) --reading-noise-uv $(READING_NOISE_UV)

test:
	$(PYTHON) -m pytest -q tests

netlists:
	@mkdir -p build/gen
	$(PYTHON) ip/gen_fb_trim.py > build/gen/fb_trim.spice

layout:
	$(PYTHON) layout/refbuf_core.py
	$(PYTHON) layout/fb_trim.py
	$(PYTHON) layout/refbuf.py

# top-level wires of the macro, its flat extraction less the leaves'
wires: layout
	signoff extract signoff/refbuf_core.toml refbuf_core
	signoff extract signoff/fb_trim.toml fb_trim
	signoff extract signoff/refbuf_macro.toml refbuf
	$(PYTHON) layout/wires.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/refbuf_core.gds
	$(PYTHON) layout/rules.py build/gds/fb_trim.gds
	$(PYTHON) layout/rules.py build/gds/refbuf.gds

# what CI runs: build from source, sign off every configuration, measure the two rules and the
# drawn string
check: netlists layout
	@mkdir -p build; set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c -j $(JOBS) | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' ; done
	$(PYTHON) layout/rules.py build/gds/refbuf_core.gds
	$(PYTHON) layout/rules.py build/gds/fb_trim.gds
	$(PYTHON) layout/rules.py build/gds/refbuf.gds
	$(PYTHON) layout/resistors.py build/gds/fb_trim.gds

# model records at the four corners and at sixteen mismatch samples, then the virtual parts
yield:
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot,sf_hot --samples 0 -j $(YIELD_JOBS) --out build/yield/corners
	signoff sim $(CONFIG) model --corner tt --samples 16 -j $(YIELD_JOBS) --out build/yield/mismatch
	$(PYTHON) -m refbuf.yield_ build/yield --parts $(PARTS) --seed $(SEED) --reading-noise-uv $(READING_NOISE_UV)

clean:
	rm -rf build
