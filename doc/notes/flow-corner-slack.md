# Slack at each corner of the flow

## 1 Design

The flow runs with CORNERS = slow fast, and the figures flow.slack_slow_ns and flow.slack_fast_ns are the worst setup or hold slack at each corner after the final extraction. The stock final report (6_finish.rpt) gives one worst slack over both corners, so a POST_FINAL_REPORT_TCL hook (flow/corner_slack.tcl) writes 6_corner_slack.rpt in the flow's final step, from the same parasitics.

## 2 Failure

The first hook called `report_worst_slack -max -corner slow`. The final step stopped with "Error: final_report.tcl, 67 STA-0562". In the installed OpenROAD (26Q2) report_worst_slack takes only -min, -max and -digits, and the corners are called scenes.

## 3 Fix

The hook runs `report_checks -path_delay max` and `-path_delay min` with `-scenes CORNER -format slack_only` for each corner and writes a header line `corner NAME max|min` above each. flow/figures.py reads that file and fails when a section or its slack is missing. The slack includes the 5% derate of the SDC, and the reader also fails when the final SDC (6_final.sdc) has lost either derate line. The figures at slow and fast agree with a separate OpenSTA session on 6_final.odb and 6_final.spef (0.3951 ns hold at slow, 0.1006 ns hold at fast).
