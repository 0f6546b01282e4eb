# sample_branch: differential sampling branch of the autozeroed delay block.
# Rows are CACE results (parameter.result) checked on every netlist source
# in `sources` (schematic; pex = extracted with parasitic C); rows whose
# step supports resistance also run on `rcx` (extracted R+C), listed in
# `also`. Limits here are the ones in force (the CACE datasheet is filled
# from this file). `brief` is the figure as the issue gives it.
block: sample_branch
sources: [schematic, pex]
rcx_params: [settling, cs_extracted]
rows:
  - id: settling.t_settle
    also: [rcx]
    text: Track settling of a 1 V diff step to 0.1%
    unit: ns
    max: 55
    brief: "0.1% in 55 ns"
  - id: settling.e55
    also: [rcx]
    text: Settling error at the end of the 55 ns track window
    unit: mV
    max: 1
    brief: "0.1% of 1 V"
  - id: pedestal.pedestal_mV
    text: Hold pedestal, differential, every corner
    unit: mV
    max: 1
    brief: "<= 1 mV"
  - id: pedestal_mc.pedestal_3sigma_mV
    text: Hold pedestal, |mean| + 3 sigma over fixed-seed mismatch samples
    unit: mV
    max: 3
    brief: "3 sigma <= 3 mV"
  - id: ktc.ratio_tran_ac
    text: kT/C, transient (trnoise) over .noise, rms
    min: 0.9
    max: 1.1
    brief: "within 10%"
  - id: ktc.ratio_ac_ktc
    text: kT/C, .noise over sqrt(gamma 2kT/Cs)
    min: 0.9
    max: 1.1
    brief: "within 10% of 2kT/Cs"
  - id: ktc.ratio_tran_ktc
    text: kT/C, transient over sqrt(gamma 2kT/Cs)
    min: 0.9
    max: 1.1
    brief: "within 10% of 2kT/Cs"
  - id: cs_extracted.cs_p_fF
    also: [rcx]
    text: Hold capacitor P
    unit: fF
    min: 895.1
    max: 1094.1
    brief: "within 10% of 994.6 fF"
  - id: cs_extracted.cs_n_fF
    also: [rcx]
    text: Hold capacitor N
    unit: fF
    min: 895.1
    max: 1094.1
    brief: "within 10% of 994.6 fF"
  - id: cs_extracted.cs_ratio
    also: [rcx]
    text: Hold capacitor ratio P/N
    min: 0.998
    max: 1.002
    brief: "within 0.2% of 1"
