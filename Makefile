# germix build
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

NETLIST := build/netlist/folded_mixer.spice
GDS := build/gds/folded_mixer.gds
DESIGN := design/folded_mixer.yaml

.PHONY: all install netlist benches layout wiring signoff test clean

all: install signoff

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlist: $(NETLIST)

$(NETLIST): $(DESIGN) germix/*.py germix/templates/*.j2
	$(PYTHON) -m germix netlist

# Rebuild the committed decks under build/ so that signoff can compare them
benches: $(DESIGN) germix/*.py germix/templates/*.j2
	$(PYTHON) -m germix benches --output build/benches

layout: $(GDS)

# Give each build its own TMPDIR, because the kit's PCell library writes and
# deletes fixed file names there and parallel builds race on them
$(GDS): $(DESIGN) germix/*.py germix/layout/*.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON) -m germix.layout; \
	status=$$?; rm -rf $$scratch; exit $$status

# Print the extracted wiring capacitance of the folding node and the gate feed
wiring: netlist layout
	signoff extract signoff/folded_mixer.toml folded_mixer
	$(PYTHON) -m germix.study caps build/extracted/folded_mixer.spice

signoff: netlist benches layout
	signoff run signoff/folded_mixer.toml

# Run the noise checks beside the other tests, because pytest keeps to one core and CI has two
test: install
	@mkdir -p build
	$(PYTHON) -m pytest -q --basetemp=build/pytest-noise tests/test_noise.py > build/test_noise.out 2>&1 & \
	noise=$$!; \
	$(PYTHON) -m pytest -q --basetemp=build/pytest-rest --ignore=tests/test_noise.py tests; rest=$$?; \
	wait $$noise; noise_status=$$?; \
	echo "== tests/test_noise.py, run beside the others"; cat build/test_noise.out; \
	test $$rest -eq 0 && test $$noise_status -eq 0

clean:
	rm -rf build
