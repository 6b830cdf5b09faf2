# ondel-sizer: build every view from source, then test and sign off

PYTHON ?= python3
VENV := build/venv
# The source tree comes first on the path, so a patched copy of the project runs its own code
ONDEL := PYTHONPATH=src $(VENV)/bin/python -m ondel
PYTEST := PYTHONPATH=src $(VENV)/bin/python -m pytest -p no:cacheprovider
JOBS ?= 2
# The conventional design is sized again from its committed targets; make designs CONVENTIONAL_FROM= runs its whole search
CONVENTIONAL_FROM ?= --from designs/sensor_buffer_conventional/sizing.toml

.PHONY: all venv primitives characterise method sizing buffer designs figures resistor-tc crossings datasheet datasheet-check test pytest check-method signoff clean

all: primitives buffer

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

# The method's optimum at every corner, then the buffer's devices and predictions
sizing: characterise
	$(ONDEL) size specs/sensor_buffer.toml --tables build/char --out build/sensor_buffer

method: sizing

# The buffer's schematic, from the sizing just made
buffer: sizing
	$(ONDEL) build build/sensor_buffer --out build/sensor_buffer
	$(ONDEL) size specs/sensor_buffer.toml --conventional --tables build/char $(CONVENTIONAL_FROM) --out build/sensor_buffer_conventional
	$(ONDEL) build build/sensor_buffer_conventional --out build/sensor_buffer_conventional
	$(ONDEL) build tests/cases/sizing_small.toml --name buffer_small --out build/buffer_small
	$(ONDEL) size specs/classab_buffer.toml --tables build/char --out build/classab_buffer
	$(ONDEL) build build/classab_buffer --out build/classab_buffer

# Refresh the committed views after a change to their generators
designs: primitives buffer
	mkdir -p designs/primitives designs/sensor_buffer designs/sensor_buffer_conventional designs/classab_buffer
	cp build/primitives/*.spice designs/primitives/
	cp build/sensor_buffer/method.toml build/sensor_buffer/sizing.toml build/sensor_buffer/sensor_buffer.spice build/sensor_buffer/sensor_buffer.lef designs/sensor_buffer/
	cp build/sensor_buffer_conventional/sizing.toml build/sensor_buffer_conventional/sensor_buffer_conventional.spice designs/sensor_buffer_conventional/
	cp build/classab_buffer/sizing.toml build/classab_buffer/classab_buffer.spice designs/classab_buffer/

# Figures of the design notes, from the committed method file and the buffer's layout
figures: characterise buffer
	$(ONDEL) plot designs/sensor_buffer/method.toml --tables build/char --out doc/method_tt_27.png
	$(ONDEL) picture build/sensor_buffer/sensor_buffer.gds --width 1400 --out doc/sensor_buffer_layout.png

# The committed design's loop with the resistor card's temperature coefficient, against the kit's flat resistor
resistor-tc: characterise
	$(ONDEL) resistor-tc designs/sensor_buffer --tables build/char --out build/resistor_tc
	cp build/resistor_tc/resistor_tc.md doc/resistor_tc.md

# Every crossing of corner, passive corner, temperature and supply on the extracted layout, outside CI
crossings: primitives buffer
	signoff extract signoff/sensor_buffer.toml sensor_buffer --to build/crossings/extracted
	$(ONDEL) crossings build/crossings/extracted/sensor_buffer.spice --jobs $(JOBS)

# The datasheets from the last sign-off run, and CI's check that the committed pages hold its figures
DATASHEETS := sensor_buffer classab_buffer

datasheet: venv
	for block in $(DATASHEETS); do \
		$(ONDEL) datasheet $$block --run build/signoff/sensor_buffer --out doc/datasheet || exit 1; \
		mkdir -p tests/fixtures/datasheet/$$block; \
		cp build/datasheet/$$block/values.csv build/datasheet/$$block/figures.csv build/datasheet/$$block/provenance.txt tests/fixtures/datasheet/$$block/; \
	done

datasheet-check: signoff
	for block in $(DATASHEETS); do $(ONDEL) datasheet $$block --run build/signoff/sensor_buffer --out doc/datasheet --check || exit 1; done

test: pytest signoff datasheet-check

pytest: primitives buffer
	$(PYTEST) -q

# The method's acceptance tests alone, as the gamma_swap fault runs them
check-method:
	$(PYTEST) -q tests/test_method.py -k acceptance

signoff: primitives buffer
	signoff run signoff/sensor_buffer.toml

clean:
	rm -rf build
