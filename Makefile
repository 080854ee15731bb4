# Gigrail: divider-less PMOS-pass LDO for IHP SG13G2

PYTHON ?= python3
CONFIG := signoff/gigrail.toml
BENCHES := $(shell $(PYTHON) -c "import tomllib; print(*(bench['name'] for bench in tomllib.load(open('$(CONFIG)', 'rb'))['bench']))")
SIM := build/signoff/gigrail.sim

.PHONY: all gds netlists tables trim-cell test unit signoff headroom crossings records startup-curve plots clean

# main job: every bench of the whole circuit at tt, then the results table
all: gds netlists tables
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done
	@echo
	@head -2 $(SIM).op/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 $(SIM).$$bench/spec/table.md; done

# the three drawn leaves and the macro with its LEF, each with our own measure of LU.b and the
# wide-line spacing, and the pass device's and the macro's path resistances
gds:
	$(PYTHON) layout/gigrail_core.py
	$(PYTHON) layout/gigrail_pass.py
	$(PYTHON) layout/gigrail_comp.py
	$(PYTHON) layout/gigrail.py

# the pass device's extraction with its fingers merged, which the models configuration simulates
netlists: gds
	signoff extract signoff/gigrail_pass.toml gigrail_pass
	$(PYTHON) layout/pass_netlist.py

tables:
	$(PYTHON) tools/gmid.py build

trim-cell:
	$(PYTHON) tools/make_trim.py

# common-mode window at V_ref = 0.5 V (ss_cold) and 0.7 V (ss_hot, 1.08 V), recorded in runs/
headroom:
	$(PYTHON) tools/headroom.py --out runs/headroom.md

# each block's shortest bench at the crossings of process, supply, temperature and passives,
# outside CI; CORE=, PASS= and COMP= take the leaves from their extractions
crossings:
	$(PYTHON) tools/crossings.py --out runs/crossings.md $(if $(CORE),--core $(CORE)) \
		$(if $(PASS),--pass-device $(PASS)) $(if $(COMP),--comp $(COMP))

# the model's long records at the five corners, outside CI; they also write model/gigrail_fit_tt.svh
records:
	$(PYTHON) model/records.py --core $(or $(CORE),build/signoff/gigrail/netlists/gigrail_core.spice) \
		--pass-device $(or $(PASS),build/signoff/gigrail/netlists/gigrail_pass.spice) \
		--comp $(or $(COMP),build/signoff/gigrail/netlists/gigrail_comp.spice)

# start-up peak and dip against the vdd ramp time at tt and at CORNER (ff_hot, the highest peaks, unless given), outside CI
startup-curve:
	$(PYTHON) tools/startup_curve.py --corner $(or $(CORNER),ff_hot) \
		--core $(or $(CORE),build/signoff/gigrail/netlists/gigrail_core.spice) \
		--pass-device $(or $(PASS),build/extracted/gigrail_pass_merged.spice) \
		--comp $(or $(COMP),build/signoff/gigrail/netlists/gigrail_comp.spice)

# datasheet curves, from the last signoff run and the records
plots:
	$(PYTHON) tools/plots.py
	$(or $(PYTHON_EXE),$(PYTHON)) tools/layout_png.py build/gds/gigrail_core.gds doc/layout.png
	$(or $(PYTHON_EXE),$(PYTHON)) tools/layout_png.py build/gds/gigrail.gds doc/macro_layout.png

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# every configuration in signoff/, whole; open rows are listed in signoff/pending
signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

test: gds netlists unit signoff
	@echo
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
