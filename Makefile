# Diamble

CONFIG  := signoff/diamble.toml
CORE    := signoff/core.toml
BENCHES := convert noise match compress supply leak op
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all setup layout picture test signoff $(BENCHES:%=sim-%) readme clean

# Run every bench at typical and print signoff's table for each
all: setup layout $(BENCHES:%=sim-%)

# Draw the core from the kit's PCells
layout:
	$(KLAYOUT_PYTHON) layout/core.py

# Render the drawn core for the documents
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py

sim-%:
	signoff sim $(CONFIG) $* --corner tt
	@cat build/signoff/diamble.sim.$*/spec/table.md; echo

sim-op:
	signoff sim $(CONFIG) op --corner tt
	@grep '^|' build/signoff/diamble.sim.op/spec/op/tt/command.log; echo

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Unit tests of the measurement code, then the whole sign-off of the drawn core and of the mixer
test: setup layout
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

# Run both configurations, and fail if either fails
signoff:
	status=0; signoff run $(CORE) || status=$$?; signoff run $(CONFIG) || status=$$?; exit $$status

# Rewrite the README's results from the last whole run and the typical operating point
readme: sim-op
	$(PYTHON) tools/readme_table.py build/signoff/diamble build/signoff/diamble.sim.op README.md

clean:
	rm -rf build
