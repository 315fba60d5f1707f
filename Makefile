# Build every cell from source, then test and sign off.
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
USTENA ?= $(PYTHON) -m ustena.cli
OUT ?= build

PRIMITIVES = dev_s dev_m dev_l pair4_n pair8_n pair8_p pair16_n mirror11_n mirror122_p mirror144_n \
	caparray3 caparray4 caparray5 res4 res8 res12 switch_iso ring_s ring_m ring_l

.PHONY: venv primitives design ota-schematic ota ota-model ota-sizing filter-schematic filter filter-rc bank bank-rc bank-sizing bank-switches bank-wiring bank-crossing first-order-fault pictures test signoff clean \
	$(PRIMITIVES)

venv: $(VENV)/bin/ustena

$(VENV)/bin/ustena: pyproject.toml
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'

primitives: $(PRIMITIVES)

$(PRIMITIVES): | $(VENV)/bin/ustena

dev_s:
	$(USTENA) dev nfet_01v8 --w 1 --l 0.15 --nf 2 --name $@ --out $(OUT)
dev_m:
	$(USTENA) dev nfet_01v8_lvt --w 2 --l 0.5 --nf 4 --name $@ --out $(OUT)
dev_l:
	$(USTENA) dev pfet_01v8 --w 4 --l 1 --nf 8 --name $@ --out $(OUT)
pair4_n:
	$(USTENA) pair nfet_01v8 --w 2 --l 0.5 --nf 2 --units 4 --pattern ABBA --dummies 1 --ring psub --name $@ --out $(OUT)
pair8_n:
	$(USTENA) pair nfet_01v8 --units 8 --pattern ABBA --dummies 1 --ring psub --name $@ --out $(OUT)
pair8_p:
	$(USTENA) pair pfet_01v8_lvt --w 2 --l 0.5 --nf 2 --units 8 --pattern ABAB --dummies 1 --ring nwell --name $@ --out $(OUT)
pair16_n:
	$(USTENA) pair nfet_01v8 --w 2 --l 0.5 --nf 2 --units 16 --pattern ABBA/BAAB --dummies 1 --ring psub --name $@ --out $(OUT)
mirror11_n:
	$(USTENA) mirror nfet_01v8 --ratio 1:1 --dummies 1 --name $@ --out $(OUT)
mirror122_p:
	$(USTENA) mirror pfet_01v8 --ratio 1:2:2 --centroid --name $@ --out $(OUT)
mirror144_n:
	$(USTENA) mirror nfet_01v8 --ratio 1:4:4 --centroid --dummies 2 --name $@ --out $(OUT)
caparray3:
	$(USTENA) caparray cap_mim_m3_1 --bits 3 --dummies --name $@ --out $(OUT)
caparray4:
	$(USTENA) caparray cap_mim_m3_1 --bits 4 --dummies --name $@ --out $(OUT)
caparray5:
	$(USTENA) caparray cap_mim_m3_1 --bits 5 --fixed 14 --dummies --name $@ --out $(OUT)
switch_iso:
	$(USTENA) switch nfet_01v8_lvt --w 2 --l 0.35 --nf 2 --name $@ --out $(OUT)
ring_s:
	$(USTENA) ring psub --width 4 --height 3 --net vss --name $@ --out $(OUT)
ring_m:
	$(USTENA) ring nwell --width 10 --height 6 --net vdd --name $@ --out $(OUT)
ring_l:
	$(USTENA) ring psub --width 24 --height 12 --net vss --name $@ --out $(OUT)
res4:
	$(USTENA) resarray res_xhigh_po --segments 4 --l 2 --dummies 1 --name $@ --out $(OUT)
res8:
	$(USTENA) resarray res_xhigh_po --segments 8 --l 2 --dummies 1 --name $@ --out $(OUT)
res12:
	$(USTENA) resarray res_xhigh_po --segments 12 --l 2 --dummies 1 --name $@ --out $(OUT)

# the filter's design table, the comparison with the reference values and the tuning study
design: | $(VENV)/bin/ustena
	$(PYTHON) -m ustena.design
	$(PYTHON) -m ustena.reference
	$(PYTHON) -m ustena.tune --study

# the OTA's schematic from its device table, and its netlist from the committed schematic
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

ota-schematic: | $(VENV)/bin/ustena
	$(PYTHON) -m ustena.schematic blocks/ota.toml xschem/ota.sch

# a stale netlist must not pass for a new one, so it goes first and the new one must be there.
# xschem exits 10 on an undriven net and says why only in its log.
ota:
	rm -f $(OUT)/ota/ota.spice
	mkdir -p $(OUT)/ota
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o $(OUT)/ota -N ota.spice \
		-l $(OUT)/ota/xschem.log xschem/ota.sch
	test -s $(OUT)/ota/ota.spice
	rm -f $(OUT)/ota/ota.gds $(OUT)/ota/ota.json
	$(PYTHON) blocks/ota.py --out $(OUT)

# the OTA's single-pole model for synthesis from its loop bench at every corner, and its sizing report
ota-model: ota | $(VENV)/bin/ustena
	$(PYTHON) -m ustena.ota_model
ota-sizing: ota | $(VENV)/bin/ustena
	$(PYTHON) benches/ota_sizing.py > doc/ota_sizing.rst

# the filter's and the bank's schematics and symbols from the filter's device table and the design table,
# and the filter's netlist from the committed schematics; xschem finds ota.sym and bank.sym in xschem/
filter-schematic: | $(VENV)/bin/ustena
	$(PYTHON) -m ustena.filter_schematic

filter: | $(VENV)/bin/ustena
	rm -f $(OUT)/filter/filter.spice
	mkdir -p $(OUT)/filter
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]/xschem" \
		-o $(OUT)/filter -N filter.spice -l $(OUT)/filter/xschem.log xschem/filter.sch
	test -s $(OUT)/filter/filter.spice
	$(PYTHON) -m ustena.filter_netlist $(OUT)/filter/filter.spice

# the bank cell: its netlist from the committed schematic, its layout, and the R+C twin of both under the name
# bank_rc, which signoff extracts with resistance for the switch paths
bank: | $(VENV)/bin/ustena
	rm -f $(OUT)/bank/bank.spice $(OUT)/bank/bank_rc.spice $(OUT)/bank/bank.gds $(OUT)/bank/bank_rc.gds $(OUT)/bank/bank.json
	mkdir -p $(OUT)/bank
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o $(OUT)/bank -N bank.spice \
		-l $(OUT)/bank/xschem.log xschem/bank.sch
	test -s $(OUT)/bank/bank.spice
	sed -e 's/^\.subckt bank /.subckt bank_rc /' $(OUT)/bank/bank.spice > $(OUT)/bank/bank_rc.spice
	grep -q '^\.subckt bank_rc ' $(OUT)/bank/bank_rc.spice
	$(PYTHON) blocks/bank.py --out $(OUT) --twin bank_rc

# the design RC that the tuning search aims at, from the filter's ac bench at tt; make design writes it into the table
filter-rc: filter | $(VENV)/bin/ustena
	$(PYTHON) -m ustena.filter_rc

# the wiring per unit from the bank cell's C-only extraction at tt into blocks/bank_rc.toml; make bank-sizing then
# carries it into the design
bank-rc: bank | $(VENV)/bin/ustena
	$(PYTHON) -m ustena.bank_rc

# the bank sized in units with their wiring (blocks/bank_rc.toml), after that file changes: the design table, the
# schematics and the netlist, the design RC measured again on the new replica, the design table on that RC with the
# reference and the tuning study, the README's code table and the first-order fault's patch
bank-sizing: | $(VENV)/bin/ustena
	$(PYTHON) -m ustena.design
	$(MAKE) filter-schematic filter-rc
	$(MAKE) design
	$(PYTHON) -m ustena.tune --readme
	$(MAKE) first-order-fault

# the switch sizing study (doc/bank_sizing.rst) and the bank's shared paths and plate couplings, from the bank cell's
# extractions of the last `signoff run signoff/filter.toml`
EXTRACTED = $(OUT)/signoff/filter/netlists
bank-switches: | $(VENV)/bin/ustena
	$(PYTHON) benches/bank_sizing.py $(EXTRACTED)/bank.spice > $(OUT)/bank_sizing.rst
	mv $(OUT)/bank_sizing.rst doc/bank_sizing.rst
bank-wiring: | $(VENV)/bin/ustena
	$(PYTHON) -m ustena.bank_wiring $(EXTRACTED)/bank_rc.spice --couplings $(EXTRACTED)/bank.spice

# the phase bench once at ss, 85 C and low passives, the crossing that no locked corner holds, on the same extractions:
# the header is that run's ss_hot header with the resistors and MiM low
CROSSING = $(OUT)/bank_crossing
bank-crossing: | $(VENV)/bin/ustena
	mkdir -p $(CROSSING)/bank $(CROSSING)/bank_rc
	sed -e '1s/.*/* ss_hot with low passives/' -e 's/parameters_res_high/parameters_res_low/' \
		-e 's/parameters_cap_high/parameters_cap_low/' -e 's/res_high__cap_high/res_low__cap_low/' \
		$(OUT)/signoff/filter/spec/bank_phase_rc/ss_hot/header.spice > $(CROSSING)/header.spice
	test $$(grep -c 'res_low\|cap_low' $(CROSSING)/header.spice) -eq 4
	for cell in bank bank_rc; do \
		SIGNOFF_DIR=$(CROSSING)/$$cell SIGNOFF_HEADER=$(CROSSING)/header.spice SIGNOFF_NETLIST=$(EXTRACTED)/$$cell.spice \
		SIGNOFF_VDD=1.62 SIGNOFF_VCM=0.9 $(PYTHON) benches/bank.py phase $$cell || exit 1; \
	done

# tests/faults/first_order_cap_doubled.patch from the committed design table and schematic: c1 in two banks on each side
FAULT = $(OUT)/first_order_cap_doubled
first-order-fault: | $(VENV)/bin/ustena
	rm -rf $(FAULT)
	mkdir -p $(FAULT)/blocks $(FAULT)/xschem
	sed '/^name = "c1"$$/,/^banks = /s/^banks = 1$$/banks = 2/' blocks/filter_design.toml > $(FAULT)/blocks/filter_design.toml
	$(PYTHON) -m ustena.filter_schematic --design $(FAULT)/blocks/filter_design.toml --folder $(FAULT)/xschem
	head -4 tests/faults/first_order_cap_doubled.patch > $(FAULT)/patch
	grep -q '^Deliberate test bug' $(FAULT)/patch
	for file in blocks/filter_design.toml xschem/filter.sch; do \
		echo "diff -ruN a/$$file b/$$file"; \
		diff -u --label a/$$file --label b/$$file $$file $(FAULT)/$$file; \
		test $$? -eq 1 || exit 1; \
	done >> $(FAULT)/patch
	git apply --check $(FAULT)/patch
	cp $(FAULT)/patch tests/faults/first_order_cap_doubled.patch

# one PNG a cell, beside its GDS, for looking at a change
pictures:
	for cell in $(PRIMITIVES); do \
		klayout -zz -r views/picture.py -rd gds=$(OUT)/$$cell/$$cell.gds -rd png=$(OUT)/$$cell/$$cell.png || exit 1; \
	done

test: | $(VENV)/bin/ustena
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: ota filter bank
	signoff run signoff/primitives.toml
	signoff run signoff/ota.toml
	signoff run signoff/filter.toml

clean:
	rm -rf $(OUT)
