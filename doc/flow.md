# Calibration logic flow

The calibration logic (rtl/quedal_cal.sv) is placed and routed on sg13g2_stdcell by the stock OpenROAD-flow-scripts flow, which `sh flow/run.sh` (or `make flow`) starts with flow/config.mk and flow/constraint.sdc and runs in build/flow on two threads. Every path is timed with a 100 MHz clock on clk and a 5% derate at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners, and flow/report.py reads the figures below from the finish report and the detailed-routing log. The figures come from the flow run with the hold output, 2026-12-24, which ran `sh flow/run.sh` on the work tree in 1 min 5 s and placed 100 cells (1862 µm²) in a core of 5309 µm². Synthesis merges step with tick[3], because the two registers always hold the same value, so the logic has 22 flip-flops, one of them for hold.

| Figure | Corner | Limit | Value |
|---|---|---|---|
| Worst setup slack (ns) | slow | ≥ 0 | 6.86 |
| Worst hold slack (ns) | fast | ≥ 0 | 0.13 |
| Detailed-routing violations | | 0 | 0 |
