CONFIG := signoff/luntri.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: carrier test pytest signoff sim clean

carrier:
	signoff sim $(CONFIG) carrier --corner $(CORNER)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff:
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
