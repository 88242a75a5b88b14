SHARD := target/release/shard
CELLS ?= tests/cases/ci_cells.txt
SAMPLE ?= ci
JOBS ?= $(shell nproc)
FRAGMENTS := build/frag
CI_LIB := build/lib/$(SAMPLE)/tt/shard_R_tt.lib

.PHONY: all shard lib fragment test timestep signoff check clean

all: lib

shard:
	cargo build --release --locked

$(SHARD): shard

define merge
	mkdir -p $(dir $(CI_LIB))
	{ cat $(FRAGMENTS)/tt/header_R.lib; \
	  for cell in $$(sed 's/#.*//' $(CELLS)); do cat $(FRAGMENTS)/tt/$$cell.lib || exit 1; done; \
	  cat $(FRAGMENTS)/tt/end.lib; } > $(CI_LIB).partial
	mv $(CI_LIB).partial $(CI_LIB)
endef

# reference corner, every table measured
lib: shard
	$(SHARD) lib --vdd 0.7 --temp 25 --direct --cells $(CELLS) -o $(FRAGMENTS) --jobs $(JOBS)
	$(merge)

# one cell measured again into the fragments, then the library merged as by lib
fragment: shard
	@test -n "$(CELL)" || { echo "make fragment needs CELL=name"; exit 1; }
	$(SHARD) lib --vdd 0.7 --temp 25 --direct --cells $(CELL) -o $(FRAGMENTS) --jobs $(JOBS)
	$(merge)

test:
	cargo test --release --locked

# halving the time-step limit must move no delay or slew by more than 0.2 %
timestep: shard
	$(SHARD) study timestep --cells $(CELLS) --vdd 0.7 --temp 25 --jobs $(JOBS)

signoff:
	signoff run signoff/shard.toml

check: test lib timestep signoff

clean:
	rm -rf build
