# What scripts/layout_check.py asserts per layout cell (names of the cell
# list in mk/layout.mk). Values (overhang, exit length, contact pitch) come
# from magic/norgen/rules.tcl.
#   clock_bus: clocks (label glob of the clock nets), shield (net), layer
#   rings: guard rings, each by its net
cells:
  clkbus:
    clock_bus: {clocks: "clk*", shield: dvdd, layer: m2}
  clkbus_m3:
    clock_bus: {clocks: "ck*", shield: dvdd, layer: m3}
  sample_branch:
    rings: [{net: vss}]
  diffpair:
    rings: [{net: b}]
  mirror_p:
    rings: [{net: b}]
  ota:
    # every MOS group in its own ring: p+ rings on vss, n+ rings in n-wells on vdd and on the tail
    group_rings: {nets: [vss, vdd, tail]}
    # the input pair's common centroid: an adjacent A/B finger swap moves the
    # centroids 1/8 of a finger pitch (0.16 um) apart, a finger moved by two
    # or more 0.32 um: the limit lies between (tests/cases/faults/layout_ota_pair_*)
    centroid: {a: inp, b: inn, s: tail, limit_um: 0.2}
    # the delay-block floorplan: inputs and bias left, outputs right, clocks,
    # vcm and vss at the bottom (the clock bus runs under the block), vdd on top
    floorplan:
      pins: {left: [inp, inn, iref], right: [outp, outn], bottom: [ph1, ph2, vcm, vss], top: [vdd]}
  adb:
    # the switches' row in one p+ ring on vss (their own li rings merged into
    # it), the OTA's groups each in their own ring as in ota
    group_rings: {nets: [vss, vdd, tail]}
    # the 16 clock lines over the dvdd-tied metal1 sheet, on metal3
    clock_bus: {clocks: [az, azb, sa, sab, va, vab, ha, hab, sb, sbb, vb, vbb, hb, hbb, ph1, ph2], shield: dvdd, layer: m3}
    # held inputs in on the left, outputs out on the right (the OTA's output
    # columns), the clock lines along the bottom
    floorplan:
      pins: {left: [inp, inn], right: [outp, outn], bottom: [az, azb, sa, sab, va, vab, ha, hab, sb, sbb, vb, vbb, hb, hbb, ph1, ph2, dvdd]}
