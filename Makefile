# Diamble

CONFIG  := signoff/diamble.toml
BENCHES := convert noise match compress supply leak op
PYTHON  ?= python3

.PHONY: all setup test signoff $(BENCHES:%=sim-%) readme clean

# Run every bench at typical and print signoff's table for each
all: setup $(BENCHES:%=sim-%)

sim-%:
	signoff sim $(CONFIG) $* --corner tt
	@cat build/signoff/diamble.sim.$*/spec/table.md; echo

sim-op:
	signoff sim $(CONFIG) op --corner tt
	@grep '^|' build/signoff/diamble.sim.op/spec/op/tt/command.log; echo

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Unit tests of the measurement code, then the whole sign-off
test: setup
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

signoff:
	signoff run $(CONFIG)

# Rewrite the README's results from the last whole run and the typical operating point
readme: sim-op
	$(PYTHON) tools/readme_table.py build/signoff/diamble build/signoff/diamble.sim.op README.md

clean:
	rm -rf build
