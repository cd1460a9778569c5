# PROJECT ROOT
ifeq ($(strip $(SWANTE_HOME)),)
  $(error swante.mk: set SWANTE_HOME to the SWANTE project's root before including swante.mk)
endif
ifneq ($(SWANTE_HOME),$(abspath $(SWANTE_HOME)))
  $(error swante.mk: SWANTE_HOME must be an absolute path, not $(SWANTE_HOME), because the flow runs in FLOW_HOME)
endif
ifneq ($(PLATFORM),ihp-sg13g2)
  $(error swante.mk: the SWANTE cells are for PLATFORM ihp-sg13g2, not '$(PLATFORM)')
endif

SWANTE_FLOW := $(SWANTE_HOME)/flow
SWANTE_SITE_LEF := $(SWANTE_HOME)/lef/swante_site.lef
SWANTE_CELL_LEFS := $(sort $(filter-out $(SWANTE_SITE_LEF),$(wildcard $(SWANTE_HOME)/lef/swante_*.lef)))
SWANTE_CELLS := $(basename $(notdir $(SWANTE_CELL_LEFS)))
SWANTE_GDS := $(foreach cell,$(SWANTE_CELLS),$(SWANTE_HOME)/build/gds/$(cell).gds)

ifeq ($(wildcard $(SWANTE_SITE_LEF)),)
  $(error swante.mk: $(SWANTE_SITE_LEF) is missing; is SWANTE_HOME the project's root?)
endif
ifeq ($(SWANTE_CELLS),)
  $(error swante.mk: no cell LEF in $(SWANTE_HOME)/lef)
endif
SWANTE_MISSING := $(filter-out $(wildcard $(SWANTE_GDS)),$(SWANTE_GDS))
ifneq ($(SWANTE_MISSING),)
  $(error swante.mk: no GDS for $(notdir $(SWANTE_MISSING)); run 'make cells' in $(SWANTE_HOME) first)
endif

# VIEWS
# The platform reads its Liberty per corner; it has no fast-corner view of our cells.
export SWANTE_LEFS = $(SWANTE_SITE_LEF) $(SWANTE_CELL_LEFS)
export ADDITIONAL_LEFS += $(SWANTE_LEFS)
export ADDITIONAL_TYP_LIBS += $(SWANTE_HOME)/lib/swante_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(SWANTE_HOME)/lib/swante_slow_1p08V_125C.lib
export ADDITIONAL_GDS += $(SWANTE_GDS)
export ADDITIONAL_SITES += swante_dh

# Synthesis and repair must never pick a domino cell for a static gate.
export DONT_USE_CELLS += swante_*

# HOOKS
# ORFS reads one file per hook. A hook that the design's config.mk set before this include is
# kept and sourced from ours, ahead of our step.
SWANTE_HOOKS := PRE_FLOORPLAN PRE_PDN POST_PDN PRE_CTS POST_CTS PRE_DETAIL_ROUTE
SWANTE_HOOK_FILE = $(SWANTE_FLOW)/orfs/$(1).tcl

define SWANTE_TAKE_HOOK
ifneq ($$(strip $$($(1)_TCL)),)
  ifneq ($$(strip $$($(1)_TCL)),$$(call SWANTE_HOOK_FILE,$(1)))
    export SWANTE_USER_$(1)_TCL := $$($(1)_TCL)
  endif
endif
export $(1)_TCL := $$(call SWANTE_HOOK_FILE,$(1))
endef
$(foreach hook,$(SWANTE_HOOKS),$(eval $(call SWANTE_TAKE_HOOK,$(hook))))

# A hook set after this include would replace ours with no message, and a lost pdn_clear leaves
# shorts that only LVS finds. Every recipe's environment expands this, so make stops there.
SWANTE_LOST_HOOKS = $(strip $(foreach hook,$(SWANTE_HOOKS),\
  $(if $(filter $(call SWANTE_HOOK_FILE,$(hook)),$($(hook)_TCL)),,$(hook)_TCL)))
export SWANTE_HOOK_CHECK = $(if $(SWANTE_LOST_HOOKS),$(error swante.mk: $(SWANTE_LOST_HOOKS) \
  set after swante.mk was included; set it before the include, and swante.mk sources it from its own hook))
