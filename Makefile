PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIG := signoff/ram16x16.toml
CORNERS := tt ss ff sf fs
SIM := build/signoff/ram16x16.sim

.PHONY: all generate layout pattern test unit signoff pending trim cell-writes clean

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
pattern: generate
	$(SIGNOFF) sim $(CONFIG) macro_pattern --corner tt --at vdd=0.75

# TESTS AND SIGN-OFF
test: layout unit signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# TRIM TABLE
trim:
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt,ss,ff,sf,fs --at vdd=0.75 --at temp=27
	$(PYTHON) trim/trim.py collect $(foreach corner,$(CORNERS),$(SIM).trim/spec/trim/$(corner)_temp_27.0_vdd_0.75)

# ONE-CELL WRITE CASES
cell-writes:
	$(SIGNOFF) sim $(CONFIG) cell_write1 cell_write0 --corner tt,ss,sf,fs --at vdd=0.75 --at temp=0

clean:
	rm -rf build
