# signoff is the project's sign-off command, installed on the machine
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check screen cin-record clean

all:
	$(SIGNOFF) sim signoff/quellis.toml function --corner tt

check:
	@status=0; \
	tclsh tests/measure.tcl || status=1; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

screen:
	tclsh scripts/screen.tcl

clean:
	rm -rf build

cin-record:
	tclsh scripts/cin_record.tcl
