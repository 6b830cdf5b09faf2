# ondel-sizer: build every view from source, then test and sign off

PYTHON ?= python3
VENV := build/venv
# The source tree comes first on the path, so a patched copy of the project runs its own code
ONDEL := PYTHONPATH=src $(VENV)/bin/python -m ondel
PYTEST := PYTHONPATH=src $(VENV)/bin/python -m pytest -p no:cacheprovider

.PHONY: all venv primitives characterise method designs figures test pytest check-method signoff clean

all: primitives method

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

primitives: venv
	$(ONDEL) primitives --out build/primitives

# Device tables, one ngspice process per corner
characterise: build/char/.done

build/char/.done: src/ondel/characterise.py src/ondel/templates/characterise.spice.j2 | venv
	$(ONDEL) characterise --out build/char
	touch $@

method: characterise
	$(ONDEL) size specs/sensor_buffer.toml --tables build/char --out build/sensor_buffer/method.toml

# Refresh the committed views after a change to their generators
designs: primitives method
	mkdir -p designs/primitives designs/sensor_buffer
	cp build/primitives/*.spice designs/primitives/
	cp build/sensor_buffer/method.toml designs/sensor_buffer/

# Figures of the design notes, from the committed method file
figures: characterise
	$(ONDEL) plot designs/sensor_buffer/method.toml --tables build/char --out doc/method_tt_27.png

test: pytest signoff

pytest: primitives method
	$(PYTEST) -q

# The method's acceptance tests alone, as the gamma_swap fault runs them
check-method:
	$(PYTEST) -q tests/test_method.py -k acceptance

signoff: primitives method
	signoff run signoff/sensor_buffer.toml

clean:
	rm -rf build
