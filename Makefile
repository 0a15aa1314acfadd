# lahprims build

KITS := sky130 sg13g2
KIT ?= $(KITS)
CALLS ?= design/examples/example.tcl
BUILD ?= build
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = $(foreach kit,$(KIT),signoff/prims_$(kit).toml)

APT_PACKAGES = tcl tcllib make
TOOLS = magic klayout netgen ngspice signoff

.PHONY: all deps example test signoff clean

all: example

# install what apt can give, and stop where a kit tool is missing
deps:
	@dpkg -s $(APT_PACKAGES) >/dev/null 2>&1 || { apt-get update && apt-get install -y --no-install-recommends $(APT_PACKAGES); }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A" && test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT must hold sky130A and ihp-sg13g2"; exit 1; }
	@"$(PYTHON_EXE)" -c "import klayout.db" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }

example: deps $(addprefix example-,$(KIT))

# SKY130 builds inside magic, which takes its arguments from LAH_ARGS
example-%:
	@echo "== building $(CALLS) on $*"
	$(if $(filter sky130,$*),LAH_ARGS="$* $(CALLS) $(BUILD)" $(MAGIC) lib/lah/build.tcl </dev/null,tclsh lib/lah/build.tcl $* $(CALLS) $(BUILD))

test: deps
	tclsh tests/all.tcl

signoff: example
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)
