# noshold: make targets. The sign-off command `signoff` is a tool that the project needs (it is on
# the machine's PATH); only its last line SIGNOFF PASS is signed off.
SHELL := /bin/bash
CONFIG := signoff/noshold.toml
PYTHON ?= python3

PDK_ROOT ?= /opt/pdk

.PHONY: all requirements tables dac gds schematic merged lef picture plots rules sim sim-bp bp-compare check test signoff crossings clean

all: check

# the Python packages of requirements.txt, installed once into $(PYTHON): the stamp is named
# after that interpreter's path, so another Python gets its own install
PYTHON_KEY := $(shell $(PYTHON) -c "import hashlib, sys; print(hashlib.sha1(sys.executable.encode()).hexdigest()[:10])")
REQUIREMENTS := build/requirements-$(PYTHON_KEY).installed

requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install -r requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -c "import sys; print(sys.executable)" > $@

# gm/ID and inverter-delay tables from ngspice sweeps in the kit's models (generated, committed)
tables: $(REQUIREMENTS)
	$(PYTHON) tables/gen_tables.py

# the trim DAC's netlist, typed out by its generator (committed)
dac:
	$(PYTHON) ip/nsh_trimdac.py ip/nsh_trimdac.sp

# the drawn blocks: GDS from the kit's PCells, one script a block (layout/CELL.py), the core's
# schematic with its subcircuits, the layout rules that the project measures itself, and the
# picture in doc/ (made by layout/picture.py). The kit's PCell library shares temporary files
# between processes, so each layout build gets a TMPDIR of its own.
DRAWN := nsh_core nsh_clockgen nsh_bias nsh_trimdac
CORE_SCHEMATIC := build/ip/nsh_core.sp
CORE_PARTS := ip/nsh_bootstrap.sp ip/nsh_follower.sp ip/nsh_core.sp

# the macro places the blocks' GDS as cells, so it is drawn after them
MACRO := noshold
MACRO_SCHEMATIC := build/ip/noshold.sp
MACRO_PARTS := ip/noshold.sp $(CORE_PARTS) ip/nsh_clockgen.sp ip/nsh_bias.sp ip/nsh_trimdac.sp

# the schematic that a drawn cell is matched and merged against, and its configuration
schematic_of = $(if $(filter nsh_core,$(1)),$(CORE_SCHEMATIC),$(if $(filter $(MACRO),$(1)),$(MACRO_SCHEMATIC),ip/$(1).sp))
config_of = signoff/$(if $(filter $(MACRO),$(1)),noshold_macro,$(1)).toml

# the drawn cells that make extracts: the blocks and the macro
EXTRACTED := $(DRAWN) $(MACRO)

gds: $(REQUIREMENTS)
	set -e; for cell in $(DRAWN); do \
	  mkdir -p build/tmp/$$cell; \
	  TMPDIR=$(CURDIR)/build/tmp/$$cell $(PYTHON) layout/$$cell.py build/gds/$$cell.gds; \
	done
	$(if $(filter $(MACRO),$(EXTRACTED)),$(PYTHON) layout/noshold.py build/gds/noshold.gds)

schematic:
	mkdir -p $(dir $(CORE_SCHEMATIC))
	{ echo "* nsh_core with its subcircuits: made by make from $(CORE_PARTS), not edited by hand"; \
	  cat $(CORE_PARTS); } > $(CORE_SCHEMATIC)
	{ echo "* noshold with its subcircuits: made by make from $(MACRO_PARTS), not edited by hand"; \
	  cat $(MACRO_PARTS); } > $(MACRO_SCHEMATIC)

# the drawn cells' netlists that every configuration simulates (their `extracted` key). signoff
# copies the project's netlist, never Magic's, where a cell has that key, so make extracts each
# cell through a copy of its own configuration without the key, build/extract/CELL.toml. Magic's
# flat netlist goes to build/magic/, and layout/merge_fingers.py writes each schematic instance's
# fingers as one device into build/merged/, which only this target writes. A failed match leaves
# no merged netlist, so no run simulates a stale one.
merged: gds schematic $(REQUIREMENTS)
	mkdir -p build/extract build/magic build/merged
	set -e; $(foreach cell,$(EXTRACTED),$(call extract_one,$(cell),$(call schematic_of,$(cell)),$(call config_of,$(cell))))

define extract_one
rm -f build/merged/$(1).spice build/magic/$(1).spice build/extracted/$(1).spice; \
{ echo "# made by make (target merged) from $(3), without its extracted key"; \
  grep -v '^extracted = ' $(3); } > build/extract/$(1).toml; \
signoff extract build/extract/$(1).toml $(1); \
mv build/extracted/$(1).spice build/magic/$(1).spice; \
$(PYTHON) layout/merge_fingers.py build/magic/$(1).spice $(2) build/merged/$(1).spice \
  --cell $(1) || { rm -f build/merged/$(1).spice; exit 1; };
endef

# the macro's LEF abstract, written by Magic's lef write from the GDS (never committed): every
# layer's metal under an obstruction but the pins
lef: gds
	mkdir -p build/lef
	LEF_GDS=build/gds/noshold.gds LEF_CELL=noshold LEF_OUT=build/lef/noshold.lef \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl
	test -s build/lef/noshold.lef

rules: gds
	set -e; for cell in $(EXTRACTED); do $(PYTHON) layout/rules.py build/gds/$$cell.gds --top $$cell; done

picture: gds
	$(PYTHON) layout/picture.py build/gds/nsh_core.gds doc/nsh_core_layout.png
	$(PYTHON) layout/picture.py build/gds/noshold.gds doc/noshold_layout.png

# the datasheet's curves from the last whole run, into doc/ (needs matplotlib; CI does not run it)
plots:
	$(PYTHON) tools/plots.py build/signoff/noshold

# the whole circuit at typical: function, spectrum, settling, power and the model, figures printed
sim: merged
	signoff sim $(CONFIG) function sfdr settle power model --corner tt -j 4 --out build/sim

# the bottom-plate variant at typical: function, spectrum, settling, power and noise, figures printed
BP_CONFIG := signoff/noshold_bp.toml
sim-bp: merged
	signoff sim $(BP_CONFIG) bp_function bp_sfdr bp_settle bp_power bp_noise --corner tt -j 4 --out build/sim_bp

# outside CI: what the bottom plate buys, printed and not judged. The variant's SFDR at typical as
# built, with S2 on phi1 and with S2 opening after S1 (each a patch from tests/cases/ applied to a
# copy of the tree), and noshold's own
bp-compare: merged
	$(PYTHON) tools/bp_compare.py --corner tt

test: $(REQUIREMENTS)
	$(PYTHON) -m pytest -v tests

# tests, then the whole sign-off runs: each drawn block alone, the drawn macro, the models
# configuration with every locked row, then the bottom-plate variant; signoff/pending is printed;
# SIGNOFF FAIL fails the target (signoff exits non-zero on FAIL or ERROR; the last line must also
# be a verdict of PASS or OPEN)
CONFIGS := nsh_core nsh_clockgen nsh_bias nsh_trimdac noshold_macro noshold noshold_bp

signoff: merged lef
	@echo "--- signoff/pending (rows not met and parts not built yet) ---"; cat signoff/pending
	@mkdir -p build
	set -e -o pipefail; for config in $(CONFIGS); do \
	  echo "--- signoff run signoff/$$config.toml ---"; \
	  signoff run signoff/$$config.toml 2>&1 | tee build/signoff_$$config.log; \
	  tail -n 1 build/signoff_$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN) '; \
	done

check: test
	$(MAKE) rules
	$(MAKE) signoff

# outside CI: each block's shortest bench, and the pd and wake benches, at the crossings that the
# specification's ranges allow, corners in crossings/noshold.crossings.toml, then the variant's
# switch and gap benches at the same crossings (results recorded in doc/design-notes.md, failures
# too); the slow cold crossing runs with the bench current 20 % high
XCONFIG := crossings/noshold.crossings.toml
XBENCHES := bootstrap headroom clockgen trimdac pd wake
# and the variant's switches (R_S3 over the output range, and the switches' oxide, ideal phases, so
# no bench current at the slow cold crossing) and clock gaps
BP_XCONFIG := crossings/noshold_bp.crossings.toml
BP_XBENCHES := bp_switches bp_clockgen bp_s3_oxide
crossings: merged
	mkdir -p build/crossings
	set -o pipefail; { \
	  signoff sim $(XCONFIG) $(XBENCHES) --corner ss_1v08_m40 --at ib=12u -j 4 --out build/crossings/ss_1v08_m40; \
	  for c in ff_1v32_m40 ff_1v08_85 ss_passives_bcs ff_passives_wcs; do \
	    signoff sim $(XCONFIG) $(XBENCHES) --corner $$c -j 4 --out build/crossings/$$c; done; \
	  signoff sim $(BP_XCONFIG) bp_switches bp_s3_oxide --corner ss_1v08_m40 -j 2 --out build/crossings/bp_switches_ss_1v08_m40; \
	  signoff sim $(BP_XCONFIG) bp_clockgen --corner ss_1v08_m40 --at ib=12u -j 1 --out build/crossings/bp_ss_1v08_m40; \
	  for c in ff_1v32_m40 ff_1v08_85 ss_passives_bcs ff_passives_wcs; do \
	    signoff sim $(BP_XCONFIG) $(BP_XBENCHES) --corner $$c -j 2 --out build/crossings/bp_$$c; done; \
	} 2>&1 | tee build/crossings/log.txt

clean:
	rm -rf build spec
