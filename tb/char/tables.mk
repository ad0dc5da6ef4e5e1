TABLE_CORNERS := tt ss ff
TABLE_DEVICES := nfet pfet
TABLE_RUNS := $(TABLE_CORNERS:%=build/char/%)
NGSPICE ?= ngspice

.PHONY: tables
tables: $(TABLE_DEVICES:%=data/%_g5v0d10v5.csv) data/passives.csv

$(TABLE_RUNS:%=%/corner.spice): build/char/%/corner.spice: build/corners/%.spice
	@mkdir -p $(@D)
	cp $< $@

# One ngspice run a corner writes the rows of both devices. The decks include corner.spice from
# the folder they run in.
build/char/%/nfet.txt build/char/%/pfet.txt: tb/char/fet.sp build/char/%/corner.spice
	rm -f $(@D)/nfet.txt $(@D)/pfet.txt
	cd $(@D) && $(NGSPICE) -b $(CURDIR)/tb/char/fet.sp > fet.log 2>&1 || { tail -n 5 fet.log; exit 1; }
	@if grep -i -m 5 error $(@D)/fet.log; then echo "ngspice reported errors in $(@D)/fet.log"; exit 1; fi

build/char/%/passives.txt: tb/char/passives.sp build/char/%/corner.spice
	rm -f $@
	cd $(@D) && $(NGSPICE) -b $(CURDIR)/tb/char/passives.sp > passives.log 2>&1 || { tail -n 5 passives.log; exit 1; }
	@if grep -i -m 5 error $(@D)/passives.log; then echo "ngspice reported errors in $(@D)/passives.log"; exit 1; fi

data/nfet_g5v0d10v5.csv: $(TABLE_RUNS:%=%/nfet.txt)
data/pfet_g5v0d10v5.csv: $(TABLE_RUNS:%=%/pfet.txt)
data/%_g5v0d10v5.csv: tb/char/ngspice_log.awk tb/char/fet_table.awk
	@mkdir -p $(@D)
	awk -f tb/char/ngspice_log.awk -f tb/char/fet_table.awk $(foreach corner,$(TABLE_CORNERS),corner=$(corner) build/char/$(corner)/fet.log build/char/$(corner)/$*.txt) > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

data/passives.csv: tb/char/ngspice_log.awk tb/char/passives_table.awk $(TABLE_RUNS:%=%/passives.txt)
	@mkdir -p $(@D)
	awk -f tb/char/ngspice_log.awk -f tb/char/passives_table.awk $(foreach corner,$(TABLE_CORNERS),corner=$(corner) build/char/$(corner)/passives.log build/char/$(corner)/passives.txt) > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
