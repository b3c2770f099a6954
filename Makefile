# aruslope: from the specification to a sized, laid-out and signed-off channel

SPEC ?= specs/cix_channel.toml
BUILD ?= build
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
ARUSLOPE = $(PYTHON) -m aruslope --spec $(SPEC) --build $(BUILD)
SOURCES := $(shell find aruslope -name '*.py' -o -name '*.j2')

JOBS ?= 2
GMID := $(BUILD)/gmid/sweep_seconds.json
GMID_PLOTS := $(BUILD)/gmid/sg13_hv_nmos.png $(BUILD)/gmid/sg13_hv_pmos.png
LAYOUTS := $(BUILD)/gds/aru_pump.gds $(BUILD)/gds/aru_ota.gds $(BUILD)/gds/aru_integrator.gds $(BUILD)/gds/aru_comp.gds $(BUILD)/gds/aru_logic.gds \
	$(BUILD)/gds/aru_channel.gds

all: $(BUILD)/sizing.json $(BUILD)/netlist/aru_pump.spice $(BUILD)/benches/packet.sp $(LAYOUTS) $(GMID) $(GMID_PLOTS)

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(BUILD)/sizing.json: $(SPEC) signoff/channel.limits.toml $(SOURCES) $(GMID) | $(VENV)/.done
	$(ARUSLOPE) sizing

$(BUILD)/netlist/aru_pump.spice: $(BUILD)/sizing.json $(SOURCES)
	$(ARUSLOPE) netlist

$(BUILD)/benches/packet.sp: $(BUILD)/sizing.json $(SOURCES)
	$(ARUSLOPE) benches

$(LAYOUTS) &: $(BUILD)/sizing.json $(BUILD)/netlist/aru_pump.spice $(SOURCES)
	$(ARUSLOPE) layout

$(GMID): aruslope/gmid.py aruslope/kit.py aruslope/templates/gmid.sp.j2 signoff/channel.limits.toml | $(VENV)/.done
	$(ARUSLOPE) gmid --jobs $(JOBS)

$(GMID_PLOTS) &: $(GMID)
	$(ARUSLOPE) gmid-plot

test: $(GMID) | $(VENV)/.done
	$(PYTHON) -m pytest -q

symmetry: $(LAYOUTS) | $(VENV)/.done
	$(PYTHON) -m aruslope.layout.symmetry $(LAYOUTS)

check: all test symmetry
	signoff run signoff/channel.toml; status=$$?; \
	echo; echo "Open items in signoff/pending:"; grep -v -E '^[[:space:]]*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)

.PHONY: all test symmetry check clean
