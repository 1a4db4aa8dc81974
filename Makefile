# Wanvgm

CONFIG := signoff/wanvgm.toml
BENCH ?= mix
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all test sim mix signoff pending plots clean

all: test signoff

# measurement scripts and their tests
test:
	python3 -m pytest -q tests

# one bench at one corner, for example make sim BENCH=gain CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

mix:
	$(MAKE) sim BENCH=mix CORNER=tt

# every row at every corner, with the mismatch samples
signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build
