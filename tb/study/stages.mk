ifndef CORNER_tt
include tb/corners.mk
endif

STUDY_STAGES_BENCHES := output_stage_dc output_stage_loop output_stage_pulse output_stage_rc_load shaper_amp_loop shaper_amp_pulse channel_dc
STUDY_STAGES_CORNERS := tt ss ff
STUDY_STAGES_FIGURES := $(foreach bench,$(STUDY_STAGES_BENCHES),$(foreach corner,$(STUDY_STAGES_CORNERS),build/study/$(bench)_$(corner)/figures.txt))

.PHONY: study-stages

study-stages: $(STUDY_STAGES_FIGURES)
	@cat $^

# One run folder per bench and corner. A run fails on a non-zero exit, on any error or warning
# that ngspice reports, on a figure printed without a value and on a bench that prints none.
define study_stages_run
build/study/$(1)_$(2)/figures.txt: tb/study/$(1).sp tb/study/stages_cells.sp build/corners/$(2).spice
	@rm -f $$@
	@mkdir -p $$(@D)
	@echo ".include $$(CURDIR)/build/corners/$(2).spice" > $$(@D)/corner.spice
	@cd $$(@D) && ngspice -b $$(CURDIR)/tb/study/$(1).sp > ngspice.out 2> ngspice.err \
	  || { echo "ngspice failed on $(1) at $(2); see $$(@D)/ngspice.err"; exit 1; }
	@if cat $$(@D)/ngspice.err $$(@D)/ngspice.out | grep -v '^[a-z][a-z0-9_]* = ' | grep -qi 'error\|warning'; then \
	  echo "ngspice reported a problem on $(1) at $(2):"; \
	  cat $$(@D)/ngspice.err $$(@D)/ngspice.out | grep -v '^[a-z][a-z0-9_]* = ' | grep -i 'error\|warning' | head -5; exit 1; fi
	@if grep -q '^[a-z][a-z0-9_]* = *$$$$' $$(@D)/ngspice.out; then \
	  echo "$(1) at $(2) printed a figure without a value:"; grep '^[a-z][a-z0-9_]* = *$$$$' $$(@D)/ngspice.out; exit 1; fi
	@sed -n 's/^\([a-z][a-z0-9_]*\) = \(.*\)$$$$/$(1).$(2).\1 = \2/p' $$(@D)/ngspice.out > $$@.tmp
	@test -s $$@.tmp || { echo "$(1) at $(2) printed no figures"; rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@
endef

$(foreach bench,$(STUDY_STAGES_BENCHES),$(foreach corner,$(STUDY_STAGES_CORNERS),$(eval $(call study_stages_run,$(bench),$(corner)))))
