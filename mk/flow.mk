# ORFS FLOW
FLOW_RUN := build/flow
FLOW_LOG := $(FLOW_RUN)/run.log
FLOW_REPORT := $(FLOW_RUN)/report/report.log

.PHONY: flow flow-bench

flow:
	@mkdir -p $(FLOW_RUN)
	@rm -f $(FLOW_REPORT)
	@flow/run.sh > $(FLOW_LOG) 2>&1 || { tail -40 $(FLOW_LOG) >&2; echo "flow: run failed, see $(FLOW_LOG)" >&2; exit 1; }

# The three figures are checked before any is printed.
flow-bench: flow
	@test "$$(grep -c ' = ' $(FLOW_REPORT))" = 3 \
	  && grep -qx 'setup_slack_ns = -\{0,1\}[0-9][0-9]*\.[0-9]*' $(FLOW_REPORT) \
	  && grep -qx 'hold_slack_ns = -\{0,1\}[0-9][0-9]*\.[0-9]*' $(FLOW_REPORT) \
	  && grep -qx 'violations = [0-9][0-9]*' $(FLOW_REPORT) \
	  || { tail -20 $(FLOW_REPORT) >&2; echo "flow-bench: no single setup, hold and violations line" >&2; exit 1; }
	@grep -x 'setup_slack_ns = .*' $(FLOW_REPORT)
	@grep -x 'hold_slack_ns = .*' $(FLOW_REPORT)
	@grep -x 'violations = .*' $(FLOW_REPORT)
