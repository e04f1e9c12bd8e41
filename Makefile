KIT       ?= ihp-sg13g2
PYTHON    ?= $(or $(PYTHON_EXE),python3)
JOBS      ?= 4
LUPGEN    := build/lupgen/lupgen
# cells with a symbolic layout; schematic-only cells are judged by signoff on their schematics
CELLS     := $(patsubst cells/%/,%,$(dir $(wildcard cells/lup_*/lup_*.sym)))
KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout
export KLAYOUT_PATH

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds $(KIT))
endif

.PHONY: all lupgen cells cases views check test taps signoff bench clean
.DELETE_ON_ERROR:

all: cells

# GENERATOR
lupgen: $(LUPGEN)

# A build folder copied from another checkout holds a CMake cache that names that checkout.
$(LUPGEN): lupgen/CMakeLists.txt $(wildcard lupgen/src/* lupgen/tests/*)
	@grep -qsx 'CMAKE_CACHEFILE_DIR:INTERNAL=$(CURDIR)/build/lupgen' build/lupgen/CMakeCache.txt || rm -rf build/lupgen
	cmake -S lupgen -B build/lupgen -DCMAKE_BUILD_TYPE=Release
	cmake --build build/lupgen -j $(JOBS)

# CELLS
cells: build/lef/lup_site.lef $(CELLS:%=build/gds/%.gds)

build/lef/lup_site.lef: cells/template.sym $(LUPGEN)
	@mkdir -p $(@D)
	$(LUPGEN) site -o $@

# The kit's PyCell library writes and deletes one fixed file in the temporary folder as it loads,
# so parallel device steps each get a folder of their own.
define cell_rules
build/devices/$(1).request.json: cells/$(1)/$(1).sym cells/template.sym $(LUPGEN)
	@mkdir -p $$(@D)
	$(LUPGEN) request $$< -o $$@

build/devices/$(1).json: build/devices/$(1).request.json klayout/devices.py
	@mkdir -p build/tmp/$(1)
	TMPDIR=$(CURDIR)/build/tmp/$(1) klayout -zz -r klayout/devices.py -rd request=$$< -rd gds_out=build/devices/$(1).gds -rd json_out=$$@

build/gds/$(1).gds: cells/$(1)/$(1).sym build/devices/$(1).json cells/template.sym $(LUPGEN)
	@mkdir -p build/gds build/lef build/access
	$(LUPGEN) build $$< --devices build/devices/$(1).json --device-gds build/devices/$(1).gds \
	  --gds $$@ --lef build/lef/$(1).lef --shapes build/gds/$(1).shapes --access build/access/$(1).txt
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# ROUTER CASE
CASE := build/cases/lup_route20

cases: $(CASE).gds

$(CASE).request.json: tests/cases/lupgen/route20.sym cells/template.sym $(LUPGEN)
	@mkdir -p $(@D)
	$(LUPGEN) request $< -o $@

$(CASE).devices.json: $(CASE).request.json klayout/devices.py
	@mkdir -p build/tmp/cases
	TMPDIR=$(CURDIR)/build/tmp/cases klayout -zz -r klayout/devices.py -rd request=$< -rd gds_out=$(CASE).devices.gds -rd json_out=$@

$(CASE).gds: tests/cases/lupgen/route20.sym $(CASE).devices.json cells/template.sym $(LUPGEN)
	$(LUPGEN) build $< --devices $(CASE).devices.json --device-gds $(CASE).devices.gds \
	  --gds $@ --lef $(CASE).lef

# Copy the LEF views that make has just built into lef/, to be committed.
views: cells
	cp build/lef/*.lef lef/

# TESTS AND SIGN-OFF
check: test signoff

test: cells cases taps
	ctest --test-dir build/lupgen --output-on-failure -j 2
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# tap policy check
taps: cells
	$(PYTHON) klayout/tap_policy.py $(CELLS:%=build/gds/%.gds)

signoff: cells
	signoff run signoff/lupeck.toml

bench: cells cases
	$(PYTHON) tests/bench.py $(CELLS) --case lup_route20 tests/cases/lupgen/route20.sym $(CASE)

clean:
	rm -rf build
