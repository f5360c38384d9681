# Per-corner slack stopped the flow's final report

The first flow bench run stopped in the final report with STA-0562, because the OpenROAD on these machines (26Q2) counts corners as scenes and its `report_worst_slack` takes no `-corner`; `set_scene` fails as well (invalid command `set_scene_cmd`). The flow's own report gives only the worst slack over both corners, and the figures need each corner. The hook that `flow/flow.sh` adds after the final report now takes the worst path of each scene with `find_timing_paths -scenes` and writes it in the form of `report_worst_slack`. The next `signoff sim` run of the `flow` bench gave 0.146 ns of setup slack (slow) and 0.111 ns of hold slack (fast).
