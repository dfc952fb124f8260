# tafnotch

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_BENCHES := func ac noise sp compress power

.PHONY: test pytest signoff demo clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# run every configuration whole; the last line of each is its verdict
signoff:
	@mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# the whole circuit at the typical corner
demo:
	@for bench in $(DEMO_BENCHES); do \
	  signoff sim signoff/tafnotch.toml $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

clean:
	rm -rf build
