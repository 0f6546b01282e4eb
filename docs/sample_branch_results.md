<!-- recorded from `make` (full bench form) on 2026-12-16; regenerate with make, do not hand-edit figures -->
# sample_branch — measured

Limits from spec/sample_branch.yaml; values from CACE on each netlist source.

| row | unit | limit | brief | source | runs | worst | at | margin | status |
|---|---|---|---|---|---|---|---|---|---|
| settling.t_settle | ns | <= 55 | 0.1% in 55 ns | schematic | 21 | 39.6 | pvt=ss_125 tol=0.001 vcm=1.0 vdiff=1.0 vh=3.0 | 15.4 | PASS |
| settling.e55 | mV | <= 1 | 0.1% of 1 V | schematic | 21 | 0.1023 | pvt=ss_125 tol=0.001 vcm=1.0 vdiff=1.0 vh=3.0 | 0.8977 | PASS |
| pedestal.pedestal_mV | mV | <= 1 | <= 1 mV | schematic | 21 | 0.2279 | pvt=ff_m40 vcm=1.0 vh=3.6 | 0.7721 | PASS |
| pedestal_mc.pedestal_3sigma_mV | mV | <= 3 | 3 sigma <= 3 mV | schematic | 1 | 0.2114 | pvt=tt_mm_27 vcm=1.0 vdiff=1.0 vh=3.3 | 2.789 | PASS |
| ktc.ratio_tran_ac |  | >= 0.9, <= 1.1 | within 10% | schematic | 1 | 0.9992 | cs_design=9.9458e-13 nsamp=2000 pvt=tt_27 seed=1 vcm=1.0 vh=3.3 | 0.09924 | PASS |
| ktc.ratio_ac_ktc |  | >= 0.9, <= 1.1 | within 10% of 2kT/Cs | schematic | 1 | 0.998 | cs_design=9.9458e-13 nsamp=2000 pvt=tt_27 seed=1 vcm=1.0 vh=3.3 | 0.09795 | PASS |
| ktc.ratio_tran_ktc |  | >= 0.9, <= 1.1 | within 10% of 2kT/Cs | schematic | 1 | 0.9972 | cs_design=9.9458e-13 nsamp=2000 pvt=tt_27 seed=1 vcm=1.0 vh=3.3 | 0.09719 | PASS |
| cs_extracted.cs_p_fF | fF | >= 895.1, <= 1094.1 | within 10% of 994.6 fF | schematic | 1 | 998.4 | pvt=tt_27 vcm=1.0 vh=3.3 | 95.75 | PASS |
| cs_extracted.cs_n_fF | fF | >= 895.1, <= 1094.1 | within 10% of 994.6 fF | schematic | 1 | 998.4 | pvt=tt_27 vcm=1.0 vh=3.3 | 95.75 | PASS |
| cs_extracted.cs_ratio |  | >= 0.998, <= 1.002 | within 0.2% of 1 | schematic | 1 | 1 | pvt=tt_27 vcm=1.0 vh=3.3 | 0.002 | PASS |
| settling.t_settle | ns | <= 55 | 0.1% in 55 ns | pex | 21 | 40.94 | pvt=ss_125 tol=0.001 vcm=1.0 vdiff=1.0 vh=3.0 | 14.06 | PASS |
| settling.e55 | mV | <= 1 | 0.1% of 1 V | pex | 21 | 0.1334 | pvt=ss_125 tol=0.001 vcm=1.0 vdiff=1.0 vh=3.0 | 0.8666 | PASS |
| pedestal.pedestal_mV | mV | <= 1 | <= 1 mV | pex | 21 | 0.2358 | pvt=ff_m40 vcm=1.0 vh=3.6 | 0.7642 | PASS |
| pedestal_mc.pedestal_3sigma_mV | mV | <= 3 | 3 sigma <= 3 mV | pex | 1 | 0.1684 | pvt=tt_mm_27 vcm=1.0 vdiff=1.0 vh=3.3 | 2.832 | PASS |
| ktc.ratio_tran_ac |  | >= 0.9, <= 1.1 | within 10% | pex | 1 | 0.9992 | cs_design=9.9458e-13 nsamp=2000 pvt=tt_27 seed=1 vcm=1.0 vh=3.3 | 0.09919 | PASS |
| ktc.ratio_ac_ktc |  | >= 0.9, <= 1.1 | within 10% of 2kT/Cs | pex | 1 | 0.9742 | cs_design=9.9458e-13 nsamp=2000 pvt=tt_27 seed=1 vcm=1.0 vh=3.3 | 0.0742 | PASS |
| ktc.ratio_tran_ktc |  | >= 0.9, <= 1.1 | within 10% of 2kT/Cs | pex | 1 | 0.9734 | cs_design=9.9458e-13 nsamp=2000 pvt=tt_27 seed=1 vcm=1.0 vh=3.3 | 0.07341 | PASS |
| cs_extracted.cs_p_fF | fF | >= 895.1, <= 1094.1 | within 10% of 994.6 fF | pex | 1 | 1043 | pvt=tt_27 vcm=1.0 vh=3.3 | 51.35 | PASS |
| cs_extracted.cs_n_fF | fF | >= 895.1, <= 1094.1 | within 10% of 994.6 fF | pex | 1 | 1043 | pvt=tt_27 vcm=1.0 vh=3.3 | 51.36 | PASS |
| cs_extracted.cs_ratio |  | >= 0.998, <= 1.002 | within 0.2% of 1 | pex | 1 | 1 | pvt=tt_27 vcm=1.0 vh=3.3 | 0.00199 | PASS |
| settling.t_settle | ns | <= 55 | 0.1% in 55 ns | rcx | 21 | 41.75 | pvt=ss_125 tol=0.001 vcm=1.0 vdiff=1.0 vh=3.0 | 13.25 | PASS |
| settling.e55 | mV | <= 1 | 0.1% of 1 V | rcx | 21 | 0.1553 | pvt=ss_125 tol=0.001 vcm=1.0 vdiff=1.0 vh=3.0 | 0.8447 | PASS |
| cs_extracted.cs_p_fF | fF | >= 895.1, <= 1094.1 | within 10% of 994.6 fF | rcx | 1 | 1047 | pvt=tt_27 vcm=1.0 vh=3.3 | 47.12 | PASS |
| cs_extracted.cs_n_fF | fF | >= 895.1, <= 1094.1 | within 10% of 994.6 fF | rcx | 1 | 1047 | pvt=tt_27 vcm=1.0 vh=3.3 | 47.13 | PASS |
| cs_extracted.cs_ratio |  | >= 0.998, <= 1.002 | within 0.2% of 1 | rcx | 1 | 1 | pvt=tt_27 vcm=1.0 vh=3.3 | 0.00199 | PASS |

Also printed (no limit): schematic noise_ac 54.16 uVrms, noise_tran 54.12 uVrms (2000 held samples, seed 1), gamma 0.353, Ron 1739 ohm; pex 52.23 / 52.18 uVrms, gamma 0.345, Ron 1666 ohm; sqrt(2kT/Cs) = 91.29 uVrms. Transient seeds 2-4 (1000 samples) gave ratio_tran_ac 1.009, 0.975, 0.973: the statistical spread is about 2-3 %.

Layout: 79.55 x 72.0 um (0.0057 mm2), KLayout sky130A_mr (feol, beol, offgrid) 0 errors; LVS match against the generator netlist and the xschem netlist.
