SHARD := target/release/shard
CELLS ?= tests/cases/ci_cells.txt
SAMPLE ?= ci
VDD ?= 0.7
TEMP ?= 25
JOBS ?= $(shell nproc)
FRAGMENTS := build/frag
CORNER = $$($(SHARD) corner --vdd $(VDD) --temp $(TEMP))

.PHONY: all shard lib model-lib merge fragment map measure test timestep grid fit signoff check clean

all: lib

shard:
	cargo build --release --locked

$(SHARD): shard

# every table measured at one corner, then one library per flavour
lib: shard
	$(SHARD) lib --vdd $(VDD) --temp $(TEMP) --direct --cells $(CELLS) -o $(FRAGMENTS) --jobs $(JOBS)
	$(MAKE) --no-print-directory merge

# the locked corners from the model, each self-checked against ngspice, then merged as by lib
MODEL_CORNERS ?= 0.5,0 0.8,100
SIGNOFF ?= shard
model-lib: shard
	for corner in $(MODEL_CORNERS); do \
	  vdd=$${corner%,*}; temp=$${corner#*,}; \
	  $(SHARD) lib --vdd $$vdd --temp $$temp --cells $(CELLS) -o $(FRAGMENTS) --signoff $(SIGNOFF) --jobs $(JOBS) || exit 1; \
	  $(MAKE) --no-print-directory merge VDD=$$vdd TEMP=$$temp || exit 1; \
	done

# header, the listed cells of the flavour, closing; a library without the mapping pair is left out
merge: shard
	corner=$(CORNER); \
	for flavour in R L SL; do \
	  cells=$$(sed 's/#.*//' $(CELLS) | grep "_$${flavour}\b" || true); \
	  [ -n "$$cells" ] || continue; \
	  lib=build/lib/$(SAMPLE)/$$corner/shard_$${flavour}_$$corner.lib; \
	  mkdir -p $$(dirname $$lib); rm -f $$lib $(FRAGMENTS)/$$corner/$$flavour.left_out; \
	  missing=""; \
	  { cat $(FRAGMENTS)/$$corner/header_$$flavour.lib || exit 1; \
	    for cell in $$cells; do \
	      if [ -f $(FRAGMENTS)/$$corner/$$cell.left_out ]; then cat $(FRAGMENTS)/$$corner/$$cell.left_out >&2; continue; fi; \
	      cat $(FRAGMENTS)/$$corner/$$cell.lib || exit 1; \
	    done; \
	    cat $(FRAGMENTS)/$$corner/end.lib || exit 1; } > $$lib.partial || exit 1; \
	  for pair in INVx1 NAND2xp5; do \
	    grep -q "^  cell ($${pair}_ASAP7_75t_$${flavour})" $$lib.partial || missing="$$missing $${pair}_ASAP7_75t_$${flavour}"; \
	  done; \
	  if [ -n "$$missing" ]; then \
	    rm -f $$lib.partial; \
	    echo "$(SIGNOFF):liberty:$$corner/present  the $$flavour library is left out, because mapping needs INVx1 and NAND2xp5 and it would lack$$missing" | tee $(FRAGMENTS)/$$corner/$$flavour.left_out >&2; \
	    continue; \
	  fi; \
	  mv $$lib.partial $$lib; \
	  echo "wrote $$lib"; \
	done

# one cell measured again into the fragments, then the libraries merged as by lib
fragment: shard
	@test -n "$(CELL)" || { echo "make fragment needs CELL=name"; exit 1; }
	$(SHARD) lib --vdd $(VDD) --temp $(TEMP) --direct --cells $(CELL) -o $(FRAGMENTS) --jobs $(JOBS)
	$(MAKE) --no-print-directory merge

# add4 mapped onto every library of the sample, leaving no generic gate
# TMPDIR is kept short because ABC inside yosys can hang on a long one when TERM is unset or dumb
map: shard
	@libraries=$$(find build/lib/$(SAMPLE) -name '*.lib' 2>/dev/null | sort); \
	if [ -z "$$libraries" ]; then echo "map: no library under build/lib/$(SAMPLE)" >&2; exit 1; fi; \
	for library in $$libraries; do \
	  netlist=build/map/$${library#build/lib/}; netlist=$${netlist%.lib}.json; \
	  mkdir -p $$(dirname $$netlist); rm -f $$netlist; \
	  echo "map: $$library"; \
	  LIBERTY=$$library NETLIST=$$netlist TMPDIR=/tmp yosys -q -l $${netlist%.json}.log -c yosys/map.tcl || exit 1; \
	  $(SHARD) mapped --lib $$library --netlist $$netlist || exit 1; \
	done

# the PPA protocol on every cell of the sample, against the sample's libraries at the corner
measure: shard
	corner=$(CORNER); \
	libraries=$$(find build/lib/$(SAMPLE)/$$corner -name '*.lib' 2>/dev/null | sort | paste -sd, -); \
	if [ -z "$$libraries" ]; then echo "measure: no library under build/lib/$(SAMPLE)/$$corner" >&2; exit 1; fi; \
	$(SHARD) measure --cells $(CELLS) --vdd $(VDD) --temp $(TEMP) --jobs $(JOBS) --libs $$libraries

test:
	cargo test --release --locked

# half the time-step limit must move no delay or slew by more than 0.2 % or 0.08 ps, and a
# quarter of it no internal energy by more than 5 % or the floor
timestep: shard
	$(SHARD) study timestep --cells $(CELLS) --vdd $(VDD) --temp $(TEMP) --jobs $(JOBS)

# the R model from its anchors, fitted in a session and committed; CI never runs it
fit: shard
	$(SHARD) fit --flavours R --corners models/asap7_anchors.toml --jobs $(JOBS)

# the index grid, chosen once in a session and committed; CI never runs it
GRID_CELLS ?= tests/cases/full_cells.txt
grid: shard
	$(SHARD) grid extend --cells $(GRID_CELLS) --jobs $(JOBS)
	$(SHARD) grid k --cells $(GRID_CELLS) --jobs $(JOBS)
	$(SHARD) grid insert --cells $(GRID_CELLS) --jobs $(JOBS)
	$(SHARD) grid insert --energy --rounds 1 --cells $(GRID_CELLS) --jobs $(JOBS)

signoff:
	signoff run signoff/shard.toml

check: lib model-lib test map measure timestep signoff

clean:
	rm -rf build
