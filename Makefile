# Diamble

CONFIG  := signoff/diamble.toml
BENCHES := convert noise match compress supply leak
PYTHON  ?= python3

.PHONY: all setup test signoff $(BENCHES:%=sim-%) readme clean

# Run every bench at typical and print signoff's table for each
all: setup $(BENCHES:%=sim-%)

sim-%:
	signoff sim $(CONFIG) $* --corner tt
	@cat build/signoff/diamble.sim.$*/spec/table.md; echo

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Unit tests of the measurement code, then the whole sign-off
test: setup
	$(PYTHON) -m pytest -v tests
	$(MAKE) signoff

signoff:
	signoff run $(CONFIG)

# Rewrite the README's results from the last whole run
readme:
	$(PYTHON) tools/readme_table.py build/signoff/diamble README.md

clean:
	rm -rf build
