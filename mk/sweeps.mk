# Records outside CI: the crossings, the 100-draw mismatch run of the cell and the code levels away from tt

CROSSINGS := $(BUILD)/crossings
SWEEP_JOBS ?= $(shell nproc)
CROSSING_CONFIG := sweeps/crossings.toml

# name:bench:corner:extra --at settings (commas joined by +)
CROSSING_RUNS := \
  low_slow:droop_low:slow: \
  low_sf:droop_low:sf: \
  step_fast_low:droop_step:fast:vdd=1.08 \
  low_fast:droop_low:fast:vdd=1.08 \
  step_fs:droop_step:fs: \
  track_fast_low:bcmp_track:fast:vdd=1.08 \
  track_fs:bcmp_track:fs: \
  step_ff_wcs:droop_step:ff_wcs: \
  step_ss_bcs:droop_step:ss_bcs: \
  low_ss_bcs:droop_low:ss_bcs: \
  track_ff_wcs:bcmp_track:ff_wcs: \
  track_ss_bcs:bcmp_track:ss_bcs: \
  sweep_ff_wcs:trim_sweep:ff_wcs: \
  sweep_ss_bcs:trim_sweep:ss_bcs: \
  sweep_fast_low:trim_sweep:fast:vdd=1.08 \
  track_sf_hot:bcmp_track:sf:temp=105+code=1,14 \
  track_fs_cold:bcmp_track:fs:temp=-20+code=1,14

crossing_name = $(word 1,$(subst :, ,$(1)))
crossing_stamps := $(foreach run,$(CROSSING_RUNS),$(CROSSINGS)/$(call crossing_name,$(run)).log)

.PHONY: crossings mismatch code-levels

# One signoff run folder each, so the runs can go in parallel
$(CROSSINGS)/%.log: $(CROSSING_CONFIG) netlists synth
	@mkdir -p $(@D)
	@run="$(filter $*:%,$(CROSSING_RUNS))"; \
	  bench=$$(echo $$run | cut -d: -f2); corner=$$(echo $$run | cut -d: -f3); \
	  extra=$$(echo $$run | cut -d: -f4); at=""; \
	  for item in $$(echo $$extra | tr '+' ' '); do at="$$at --at $$item"; done; \
	  echo "crossing $*: $$bench at $$corner $$extra"; \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner $$at -j 1 --out $(CROSSINGS)/$* > $@.part 2>&1; \
	  status=$$?; if test $$status -eq 0; then mv $@.part $@; else mv $@.part $@.failed; \
	  echo "crossing $* failed, see $@.failed" >&2; exit 1; fi

crossings: $(crossing_stamps)
	@for log in $(crossing_stamps); do echo "== $$(basename $$log .log)"; grep -E '^row ' $$log; done | tee $(CROSSINGS)/summary.txt

mismatch: netlists
	@mkdir -p $(BUILD)/mismatch
	signoff sim sweeps/mismatch.toml trim_sweep --corner tt --samples 100 -j $(SWEEP_JOBS) --out $(BUILD)/mismatch/run > $(BUILD)/mismatch/trim_sweep.log 2>&1; \
	  status=$$?; grep -E '^row ' $(BUILD)/mismatch/trim_sweep.log; exit $$status

code-levels: all
	@mkdir -p $(BUILD)/code_levels
	signoff sim signoff/rds.toml code_levels --corner slow,fast,sf,fs -j $(SWEEP_JOBS) --out $(BUILD)/code_levels/run > $(BUILD)/code_levels/code_levels.log 2>&1; \
	  status=$$?; grep -E '^(row|code_levels) ' $(BUILD)/code_levels/code_levels.log; exit $$status
