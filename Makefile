# ondel-sizer: build every view from source, then test and sign off

PYTHON ?= python3
VENV := build/venv
# The source tree comes first on the path, so a patched copy of the project runs its own code
ONDEL := PYTHONPATH=src $(VENV)/bin/python -m ondel

.PHONY: all venv primitives designs test pytest signoff clean

all: primitives

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

primitives: venv
	$(ONDEL) primitives --out build/primitives

# Refresh the committed schematics after a change to the primitives
designs: primitives
	mkdir -p designs/primitives
	cp build/primitives/*.spice designs/primitives/

test: pytest signoff

pytest: primitives
	PYTHONPATH=src $(VENV)/bin/python -m pytest -q

signoff: primitives
	signoff run signoff/sensor_buffer.toml

clean:
	rm -rf build
