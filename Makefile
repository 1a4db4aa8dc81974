# Wanvgm

CONFIG := signoff/wanvgm.toml
BENCH ?= mix
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all deps test sim mix signoff pending plots crossings clean

all: test signoff

# Python packages of the measurement scripts
deps:
	python3 -m pip install -q -r requirements.txt

# measurement scripts and their tests
test: deps
	python3 -m pytest -q tests

# one bench at one corner, for example make sim BENCH=gain CORNER=ss_cold
sim: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

mix:
	$(MAKE) sim BENCH=mix CORNER=tt

# every row at every corner, with the mismatch samples
signoff: deps
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# README curves from the last sign-off run
plots:
	python3 doc/plots.py

# the shortest bench of each block at the crossings of the specification's ranges (outside CI)
CROSSINGS := ff_hot_low,ss_cold_passive_low,ff_hot_passive_high,ss_hot_high
crossings: deps
	signoff sim sweeps/crossings.toml mix gain flat iip3 cmfb startup technique --corner $(CROSSINGS) -j $(JOBS)
