FLOW_HOME ?= /opt/orfs/flow
flow_work := build/flow
flow_sources := rtl/mbist.sv $(wildcard flow/*) mk/flow.mk

.PHONY: flow

flow: $(flow_work)/flow.done

# The stock flow tracks none of the project's files, so any change starts it afresh. Its log stays
# out of the output, where a line such as 'name = value' would read as a figure. A short TMPDIR
# keeps yosys-abc from hanging.
$(flow_work)/flow.done: $(flow_sources)
	rm -rf $(flow_work)
	mkdir -p $(flow_work)
	cd $(flow_work) && TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) $(MAKE) --no-print-directory \
	  -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk finish > flow.log 2>&1 \
	  || { tail -40 flow.log; echo "$(flow_work)/flow.log: the flow failed"; exit 1; }
	touch $@
