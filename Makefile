PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ram16x16.toml
CORNERS := tt ss ff sf fs
SIM := build/signoff/ram16x16.sim

.PHONY: all generate pattern test unit signoff pending trim cell-writes corners-macro clean

all: generate

# GENERATED NETLISTS AND TESTBENCHES
generate:
	$(PYTHON) tools/gen_top.py
	$(PYTHON) tools/gen_macro.py
	$(PYTHON) tools/gen_write.py

# TYPICAL MACRO PATTERN
pattern: generate
	$(SIGNOFF) sim $(CONFIG) macro_pattern --corner tt --at vdd=0.75

# TESTS AND SIGN-OFF
test: unit signoff pending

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
	@set -e; for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --at vdd=0.75,temp=27; \
	done
	$(PYTHON) trim/trim.py collect $(foreach corner,$(CORNERS),$(SIM).trim/spec/trim/$(corner)_vdd_0.75_temp_27)

# ONE-CELL WRITE CASES
cell-writes:
	@for corner in tt ss sf fs; do \
	  $(SIGNOFF) sim $(CONFIG) cell_write1 --corner $$corner --at vdd=0.75,temp=0; \
	  $(SIGNOFF) sim $(CONFIG) cell_write0 --corner $$corner --at vdd=0.75,temp=0; \
	done

clean:
	rm -rf build
