# Bridge and RDAC at every corner

Run: `python -m durloom.bench.transfer_report --runs build/signoff/frontend/spec --out reports/bridge_rdac.md` on the sign-off's run folders; commit 9757be1; 2026-12-21 05:17. Written by durloom.bench.transfer_report from the `bridge_rdac` bench (benches/tb_bridge_rdac.spice) and the `rdac` bench (benches/tb_rdac.spice) on the extracted bridge_rdac, every model repair in force (durloom design note, sections 4 and 7).

## Summary

- Bridge and DAC supply current at tt_27 (1.8 V, complementary codes, four units of each side at vdd and one half unit): **8.563 µA**. The supply_current row allows 45 µA for bridge, DAC and OTA: **36.44 µA** remain for the OTA, CMFB and bias.
- X over the corners: -3.293 … +3.069 (both sides; the rows x_range and x_range_n hold it within −4 … 4).
- One DAC unit with its switch at tt_27: 2945.3 kΩ; the switches' on-resistance at most 0.078 % of the unit over the corners.

## Corners

X is side p's balancing point (units at vdd less 4), xn side n's; code is X + 4 to the half-LSB below the balance; the step is one unit's change of current into sump; RDAC = VDD / (8 step).

| corner | X | xn | code | step (µA) | supply (µA) | RDAC (kΩ) | unit (kΩ) | Ron p (%) | Ron n (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | +0.569 | -0.692 | 4.5 | 0.6111 | 8.563 | 368.2 | 2945.3 | 0.059 | 0.028 |
| tt_m55 | -2.208 | +2.013 | 1.5 | 0.5007 | 8.406 | 449.4 | 3595.2 | 0.047 | 0.017 |
| tt_125 | +2.617 | -2.688 | 6.5 | 0.7795 | 9.765 | 288.7 | 2309.2 | 0.076 | 0.046 |
| ss_m55 | -1.572 | +1.393 | 2 | 0.4311 | 6.964 | 521.9 | 4175.3 | 0.045 | 0.017 |
| ss_27 | +1.008 | -1.120 | 5 | 0.5316 | 7.212 | 423.2 | 3386.0 | 0.057 | 0.028 |
| ss_125 | +2.903 | -2.967 | 6.5 | 0.6911 | 8.150 | 325.6 | 2604.5 | 0.074 | 0.047 |
| ff_m55 | -3.293 | +3.069 | 0.5 | 0.5949 | 10.632 | 378.2 | 3025.9 | 0.050 | 0.018 |
| ff_27 | -0.160 | +0.018 | 3.5 | 0.7188 | 10.642 | 313.0 | 2504.4 | 0.062 | 0.029 |
| ff_125 | +2.157 | -2.241 | 6 | 0.8996 | 13.836 | 250.1 | 2000.9 | 0.078 | 0.047 |
| tt_27_1v6 | +0.563 | -0.672 | 4.5 | 0.5432 | 7.614 | 368.2 | 2945.7 | 0.068 | 0.031 |

Not here: mismatch samples (the stretch row rdac_unit_mismatch prints them in the sign-off's table), and the OTA, which is not built.
