# ultramatch-labs: `make` builds every reference block through every gate and
# prints its datasheet; `make test` runs every test, CI's command.
# Each target first runs the one set-up step (scripts/setup).

SHELL := /bin/bash
export RUSTUP_HOME ?= $(shell scripts/rustup-home)
CARGO ?= cargo
UM := target/debug/um
UMCHECK := target/debug/umcheck
STAGE := scripts/stage
BLOCKS := ota5t lab1_ota nquad mim_pair hpo_pair lab2_biquads lab3_cap_array lab5_aft
# blocks laid out: their LEF is delivered beside the datasheet
LAID_OUT := ota5t lab1_ota nquad mim_pair hpo_pair
# blocks whose datasheet gives the 45-point PVT worst case
PVT_BLOCKS := lab1_ota
NPROC := $(shell nproc)

.PHONY: all setup bin reference pvt test unit gates unmet mc gmid release-check bench clean

all: reference pvt unmet

setup:
	@$(STAGE) setup scripts/setup

bin: setup
	@$(STAGE) cargo-build $(CARGO) build --workspace --bins --quiet

# views -> DRC x2 -> LVS -> layout check -> LEF check -> extraction -> pre/post benches;
# the datasheet and the LEF are delivered (committed) in datasheets/
reference: bin
	@for b in $(BLOCKS); do $(STAGE) "reference $$b" $(UM) build $$b --datasheet datasheets/$$b.md || exit 1; done
	@for b in $(LAID_OUT); do cp build/$$b/$$b.lef datasheets/$$b.lef; done

# Every process x temperature x supply point (45) on the reference
# schematic; the datasheet gives each row's worst point.
pvt: reference
	@for b in $(PVT_BLOCKS); do $(STAGE) "pvt $$b" $(UM) pvt $$b --datasheet datasheets/$$b.md || exit 1; cp build/$$b/pvt.json datasheets/$$b.pvt.json; done

# CI: unit tests, the reference through every gate, then the planted faults,
# just-past-limit cases and cross-checks (one test at a time: each one
# already runs nproc tool processes).
test: bin
	@$(STAGE) unit-tests $(CARGO) test --workspace --lib --bins --quiet
	@for b in $(BLOCKS); do $(STAGE) "reference $$b" $(UM) build $$b || exit 1; done
	@$(STAGE) gate-tests $(CARGO) test --workspace --test '*' --quiet -- --test-threads=1

unmet: bin
	@$(UM) unmet

# The full 300-run mismatch Monte Carlo on the reference blocks.
mc: reference
	@for b in $(BLOCKS); do $(STAGE) "mc300 $$b" $(UMCHECK) --spec specs/$$b.toml --work build/$$b/mc300 --mc-runs 300 build/$$b/$$b.spice; done

# The gm/ID tables of benches/gmid/tables, regenerated from the kit
# (committed; a test regenerates a few points and compares).
gmid: bin
	@$(STAGE) gmid target/debug/gmid generate --out benches/gmid/tables

release-check: bin
	@$(UM) release-check

# What one ota5t grade costs (processes, ngspice and checker core-seconds)
# beside the plain way (one ngspice process per bench and corner, each
# loading the kit's full library), and their ratio; then what a grade of
# lab1_ota's graded R+C netlist costs beside one of its C-only netlist.
# A benchmark to read: nothing passes or fails on seconds. The ota5t part
# needs only its schematic; the lab1_ota part its build. Four ngspice at once.
bench: bin
	@test -f build/ota5t/ota5t.spice || $(UM) views ota5t build/ota5t
	@$(STAGE) bench target/debug/umbench --jobs 4 --work build/bench build/ota5t/ota5t.spice
	@test -f build/lab1_ota/lab1_ota.pex_c.spice || $(UM) build lab1_ota
	@$(STAGE) "bench lab1_ota R+C" target/debug/umbench --jobs 4 --no-plain --extracted --spec specs/lab1_ota.toml --work build/bench-rc build/lab1_ota/lab1_ota.pex.spice
	@$(STAGE) "bench lab1_ota C only" target/debug/umbench --jobs 4 --no-plain --extracted --spec specs/lab1_ota.toml --work build/bench-c build/lab1_ota/lab1_ota.pex_c.spice

clean:
	rm -rf build
