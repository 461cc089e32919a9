PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIG := signoff/ram16x16.toml
CORNERS := tt ss ff sf fs
SIM := build/signoff/ram16x16.sim
# A whole-macro run holds about 3.9 GB and waits for one of four slots
# (tools/macroslot.py), so that eight simulations at once stay within 20 GB.
JOBS ?= 8

.PHONY: all generate layout pattern test unit signoff pending trim cell-writes ctrl-mismatch crossings datasheet clean

all: generate

# GENERATED NETLISTS AND TESTBENCHES
generate:
	$(PYTHON) tools/gen_top.py
	$(PYTHON) tools/gen_macro.py
	$(PYTHON) tools/gen_write.py

# DRAWN COLUMN
layout:
	$(LAYOUT_PYTHON) layout/column.py build/gds/column.gds

# TYPICAL MACRO PATTERN
pattern: generate layout
	$(SIGNOFF) sim $(CONFIG) macro_pattern --corner tt --at vdd=0.75

# TESTS AND SIGN-OFF
test: layout unit signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# TRIM TABLE
trim: layout
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt,ss,ff,sf,fs --at vdd=0.75 --at temp=27
	$(PYTHON) trim/trim.py collect $(foreach corner,$(CORNERS),$(SIM).trim/spec/trim/$(corner)_temp_27.0_vdd_0.75)

# ONE-CELL WRITE CASES
cell-writes: layout
	$(SIGNOFF) sim $(CONFIG) cell_write1 cell_write0 --corner tt,ss,sf,fs --at vdd=0.75 --at temp=0

# CONTROL UNDER MISMATCH
# The row ctrl_mismatch runs 4 samples a corner in CI, where 200 (about five
# core-hours) would not fit. This runs 200 a corner.
ctrl-mismatch: layout
	$(SIGNOFF) sim $(CONFIG) ctrl_mismatch --corner ss,sf,fs --at vdd=0.75 --at temp=0 \
	  --samples 200 --out build/ctrl_mismatch -j 8

# CROSSINGS
# Each block's shortest testbench at the crossings of the process, supply,
# temperature and passive ranges. Each entry is corner:vdd:temp, and the corners
# are defined in bench/crossings.toml.
CROSSINGS := ff_low_hot:0.75:70 ss_hot:0.75:70 sf_hot:0.75:70 fs_hot:0.75:70 \
  ff_cold:0.85:0 ss_low_cap:0.75:0 fs_low_cap:0.75:0 ff_high_cap:0.85:70 sf_high_cap:0.75:0
CROSSING_BENCHES := cell_write1 cell_write0 read_access rowdec_boost assist dline_range ctrl_timing

crossings: layout
	@mkdir -p build/crossings
	@for entry in $(CROSSINGS); do \
	  corner=$${entry%%:*}; rest=$${entry#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	  echo "== $$corner vdd=$$vdd temp=$$temp"; \
	  $(SIGNOFF) sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --at vdd=$$vdd --at temp=$$temp --out build/crossings/$$corner -j 2 \
	    2>&1 | tee build/crossings/$$corner.log; \
	done

# DATASHEET CURVES
# Read access against VDD at every corner, 0 and 27 C, and the write shmoo at the cold
# corners, 0.7 and 0.75 V. The sweep goes on where a run finds no read within its window
# (0.65 V, 0 C), and the plot marks those points. POWER_RUN names a signoff run that holds power and standby.
DATASHEET := build/datasheet
POWER_RUN ?= build/signoff/ram16x16

datasheet: layout
	-$(SIGNOFF) sim $(CONFIG) read_access --corner tt,ss,ff,sf,fs --at vdd=0.65,0.7,0.75,0.8,0.85 \
	  --at temp=0,27 --out $(DATASHEET)/read_access -j 2
	$(SIGNOFF) sim $(CONFIG) write_shmoo --corner ss,sf,fs --at vdd=0.7,0.75 --at temp=0 \
	  --out $(DATASHEET)/write_shmoo -j 2
	$(PYTHON) tools/datasheet_plots.py --access $(DATASHEET)/read_access \
	  --shmoo $(DATASHEET)/write_shmoo --power $(POWER_RUN) --out doc/img

clean:
	rm -rf build
