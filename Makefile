SHARD := target/release/shard
CELLS ?= tests/cases/ci_cells.txt
SAMPLE ?= ci
VDD ?= 0.7
TEMP ?= 25
JOBS ?= $(shell nproc)
FRAGMENTS := build/frag
CORNER = $$($(SHARD) corner --vdd $(VDD) --temp $(TEMP))

.PHONY: all shard lib merge test timestep signoff check clean

all: lib

shard:
	cargo build --release --locked

$(SHARD): shard

# every table measured at one corner, then one library per flavour
lib: shard
	$(SHARD) lib --vdd $(VDD) --temp $(TEMP) --direct --cells $(CELLS) -o $(FRAGMENTS) --jobs $(JOBS)
	$(MAKE) --no-print-directory merge

# header, the listed cells of the flavour, closing
merge: shard
	corner=$(CORNER); \
	for flavour in R L SL; do \
	  cells=$$(sed 's/#.*//' $(CELLS) | grep "_$${flavour}\b" || true); \
	  [ -n "$$cells" ] || continue; \
	  lib=build/lib/$(SAMPLE)/$$corner/shard_$${flavour}_$$corner.lib; \
	  mkdir -p $$(dirname $$lib); \
	  { cat $(FRAGMENTS)/$$corner/header_$$flavour.lib || exit 1; \
	    for cell in $$cells; do cat $(FRAGMENTS)/$$corner/$$cell.lib || exit 1; done; \
	    cat $(FRAGMENTS)/$$corner/end.lib || exit 1; } > $$lib.partial; \
	  mv $$lib.partial $$lib; \
	  echo "wrote $$lib"; \
	done

test:
	cargo test --release --locked

# halving the time-step limit must move no delay or slew by more than 0.2 %
timestep: shard
	$(SHARD) study timestep --cells $(CELLS) --vdd $(VDD) --temp $(TEMP) --jobs $(JOBS)

signoff:
	signoff run signoff/shard.toml

check: test lib timestep signoff

clean:
	rm -rf build
