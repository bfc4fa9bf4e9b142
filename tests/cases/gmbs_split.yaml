# Split case with a weak switch quad
#
# The first sizing with one 1 um wide unit in each switch, so the switch
# admittance is small against the folding node and gmbs moves the split
# by more than 0.5 dB at every corner.
cell: folded_mixer

# Bias supplied by the testbench
bias:
  ibias_ua: 90
  lo_cm_v: 0.76

# Pair current is N times the reference current, and the switch pairs
# carry the fraction alpha of it
mirror_ratio: 16
switch_fraction: 0.2

# Sizes of every schematic device
devices:
  # RF transconductor pair and its replica bias
  mref: {model: sg13_lv_nmos, fingers: 2, l_um: 0.2}
  m1: {model: sg13_lv_nmos, units: 16, fingers: 2, finger_w_um: 2.0, l_um: 0.2}
  m2: {model: sg13_lv_nmos, units: 16, fingers: 2, finger_w_um: 2.0, l_um: 0.2}
  rb1: {model: rhigh, w_um: 0.5, l_um: 8.0}
  rb2: {model: rhigh, w_um: 0.5, l_um: 8.0}
  cc1: {model: cap_cmim, w_um: 36.0, l_um: 36.0}
  cc2: {model: cap_cmim, w_um: 36.0, l_um: 36.0}

  # Folding current sources
  m3: {model: sg13_lv_pmos, units: 6, fingers: 2, finger_w_um: 6.0, l_um: 0.5}
  m4: {model: sg13_lv_pmos, units: 6, fingers: 2, finger_w_um: 6.0, l_um: 0.5}

  # Switch quad
  m5: {model: sg13_lv_nmos, units: 1, fingers: 2, finger_w_um: 1.0, l_um: 0.13}
  m6: {model: sg13_lv_nmos, units: 1, fingers: 2, finger_w_um: 1.0, l_um: 0.13}
  m7: {model: sg13_lv_nmos, units: 1, fingers: 2, finger_w_um: 1.0, l_um: 0.13}
  m8: {model: sg13_lv_nmos, units: 1, fingers: 2, finger_w_um: 1.0, l_um: 0.13}

  # IF loads
  rlp: {model: rppd, w_um: 2.0, l_um: 16.8}
  rln: {model: rppd, w_um: 2.0, l_um: 16.8}

  # Common-mode loop
  rs1: {model: rhigh, w_um: 0.5, l_um: 20.0, segments: 4}
  rs2: {model: rhigh, w_um: 0.5, l_um: 20.0, segments: 4}
  cs: {model: cap_cmim, w_um: 30.0, l_um: 30.0}
  rref: {model: rppd, w_um: 2.0, l_um: 16.8, segments: 5}
  mr: {model: sg13_lv_nmos, units: 1, fingers: 2, finger_w_um: 1.0, l_um: 0.2}
  mt: {model: sg13_lv_nmos, units: 1, fingers: 2, finger_w_um: 1.0, l_um: 0.2}
  ma: {model: sg13_lv_nmos, units: 6, fingers: 2, finger_w_um: 2.0, l_um: 0.5}
  mb: {model: sg13_lv_nmos, units: 6, fingers: 2, finger_w_um: 2.0, l_um: 0.5}
  mpa: {model: sg13_lv_pmos, units: 1, fingers: 2, finger_w_um: 0.72, l_um: 0.5}
  mpb: {model: sg13_lv_pmos, units: 1, fingers: 2, finger_w_um: 0.72, l_um: 0.5}
