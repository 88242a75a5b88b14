SHARD := target/release/shard
CELLS ?= tests/cases/ci_cells.txt
SAMPLE ?= ci
JOBS ?= $(shell nproc)
FRAGMENTS := build/frag
CI_LIB := build/lib/$(SAMPLE)/tt/shard_R_tt.lib

.PHONY: all shard lib map test timestep signoff check clean

all: lib

shard:
	cargo build --release --locked

$(SHARD): shard

# reference corner, every table measured
lib: shard
	$(SHARD) lib --vdd 0.7 --temp 25 --direct --cells $(CELLS) -o $(FRAGMENTS) --jobs $(JOBS)
	mkdir -p $(dir $(CI_LIB))
	{ cat $(FRAGMENTS)/tt/header_R.lib; \
	  for cell in $$(sed 's/#.*//' $(CELLS)); do cat $(FRAGMENTS)/tt/$$cell.lib || exit 1; done; \
	  cat $(FRAGMENTS)/tt/end.lib; } > $(CI_LIB).partial
	mv $(CI_LIB).partial $(CI_LIB)

# add4 mapped onto every library of the sample, leaving no generic gate
# TMPDIR is kept short because ABC inside yosys can hang on a long one when TERM is unset or dumb
map: shard
	@libraries=$$(find build/lib/$(SAMPLE) -name '*.lib' 2>/dev/null | sort); \
	if [ -z "$$libraries" ]; then echo "map: no library under build/lib/$(SAMPLE)" >&2; exit 1; fi; \
	for library in $$libraries; do \
	  netlist=build/map/$${library#build/lib/}; netlist=$${netlist%.lib}.json; \
	  mkdir -p $$(dirname $$netlist); rm -f $$netlist; \
	  echo "map: $$library"; \
	  LIBERTY=$$library NETLIST=$$netlist TMPDIR=/tmp timeout 300 yosys -q -l $${netlist%.json}.log -c yosys/map.tcl || exit 1; \
	  $(SHARD) mapped --lib $$library --netlist $$netlist || exit 1; \
	done

test:
	cargo test --release --locked

# halving the time-step limit must move no delay or slew by more than 0.2 %
timestep: shard
	$(SHARD) study timestep --cells $(CELLS) --vdd 0.7 --temp 25 --jobs $(JOBS)

signoff:
	signoff run signoff/shard.toml

check: test lib map timestep signoff

clean:
	rm -rf build
