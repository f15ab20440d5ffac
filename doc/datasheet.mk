# datasheet plots, drawn from bench runs under build/datasheet

DATASHEET_JOBS ?= 2
DATASHEET_CORNERS := tt ss_cold ss_hot ff_hot ff_hot_low
DATASHEET_RUNS := $(foreach bench,pulse noise linearity injection leakage_sweep supply stability_sweep,$(addprefix $(bench).,$(DATASHEET_CORNERS))) \
  testmode.tt power_split.tt bias_range.tt
DATASHEET_INPUTS := doc/datasheet.toml signoff/pintail.toml signoff/pintail.limits.toml spice/channel.spice \
  $(wildcard benches/*.inc) $(NETLISTS) $(PEX) build/cosim/pintail_testctl.vvp $(VENV)/.installed

datasheet_bench = $(word 1,$(subst ., ,$(1)))
datasheet_corner = $(word 2,$(subst ., ,$(1)))
datasheet_stamp = build/datasheet/$(subst .,_,$(1))/done

.PHONY: datasheet

datasheet: $(foreach run,$(DATASHEET_RUNS),$(call datasheet_stamp,$(run)))
	$(PYTHON) -m pintail.datasheet plots build/datasheet doc/img
	$(PYTHON) -m pintail.datasheet summary build/datasheet

# one folder per bench and corner
define datasheet_run
$(call datasheet_stamp,$(1)): $(DATASHEET_INPUTS) $(wildcard benches/$(call datasheet_bench,$(1)).sp benches/datasheet/$(call datasheet_bench,$(1)).sp)
	signoff sim doc/datasheet.toml $(call datasheet_bench,$(1)) --corner $(call datasheet_corner,$(1)) \
	  --samples 0 -j $(DATASHEET_JOBS) --out build/datasheet/$(subst .,_,$(1))
	touch $$@
endef
$(foreach run,$(DATASHEET_RUNS),$(eval $(call datasheet_run,$(run))))

# Every run waits for the one before it, so that make -j never has two signoff runs going at once.
DATASHEET_LATER := $(wordlist 2,$(words $(DATASHEET_RUNS)),$(DATASHEET_RUNS))
DATASHEET_EARLIER := $(wordlist 1,$(words $(DATASHEET_LATER)),$(DATASHEET_RUNS))
$(foreach pair,$(join $(DATASHEET_LATER),$(addprefix =,$(DATASHEET_EARLIER))),\
  $(eval $(call datasheet_stamp,$(word 1,$(subst =, ,$(pair)))): | $(call datasheet_stamp,$(word 2,$(subst =, ,$(pair))))))
