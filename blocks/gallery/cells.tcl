# Cells built by `make` and signed off in signoff/miller_ota.toml, one
# generator call a line.

# OTA input pair, n-well on the common source
pair -device pfet_01v8 -w 5 -l 2 -fingers 4

# StrongARM input-like nfet pair and its cross-coupled pair, split source
pair -device nfet_01v8 -w 2 -l 0.15 -fingers 2
pair -device nfet_01v8_lvt -w 1 -l 0.15 -fingers 2 -split 1

# Gallery: smallest and largest legal pair
pair -device nfet_01v8 -w 0.42 -l 0.15 -fingers 2 -dummies 1
pair -device nfet_01v8 -w 10 -l 8 -fingers 16 -dummies 4


# OTA load mirror and the bias core, tail and second-stage load
mirror -device nfet_01v8 -w 2 -l 4 -ratio {1 1}
mirror -device pfet_01v8_lvt -w 1 -l 1 -ratio {1 6 25}

# OTA second stage
fet -device nfet_01v8 -w 5 -l 0.5 -fingers 8

# Gallery: smallest and largest legal mirror and fet
mirror -device nfet_01v8 -w 0.42 -l 0.15 -ratio {1 1} -dummies 1
mirror -device nfet_01v8 -w 10 -l 8 -ratio {1 6 25} -dummies 4
fet -device nfet_01v8 -w 0.42 -l 0.15 -fingers 2 -dummies 1
fet -device nfet_01v8 -w 10 -l 8 -fingers 32 -dummies 4

# Gate lengths at which Magic's NPC was once written 265 nm apart between the
# contacts of neighbouring dummy gates (npc.2)
fet -device nfet_01v8 -w 1 -l 1.795 -fingers 2 -dummies 2
fet -device nfet_01v8 -w 1 -l 3.955 -fingers 2 -dummies 2
fet -device nfet_01v8 -w 1 -l 4.315 -fingers 2 -dummies 2
fet -device nfet_01v8 -w 1 -l 6.835 -fingers 2 -dummies 2
pair -device nfet_01v8 -w 1 -l 3.955 -fingers 2 -dummies 3
mirror -device pfet_01v8 -w 5.25 -l 3.955 -ratio {1 6} -dummies 3 -well vdd

# Bias core R (about 27 kOhm) and the OTA's nulling resistor Rz (about 5 kOhm)
res_array -width 1.41 -length 4.375 -segments 4
res_array -width 1.41 -length 1.5 -segments 2

# Gallery: smallest and largest legal resistor array
res_array -width 0.35 -length 0.35 -segments 1
res_array -width 5.73 -length 50 -segments 16 -taps {4 8 12} -dummy vss

# MiM arrays: one 1 pF group of 2 x 2 units, and two 1 pF groups in common centroid
mimcap_array -unit 11.03 -rows 2 -columns 2 -groups {4}
mimcap_array -unit 11.03 -rows 2 -columns 4 -groups {4 4}

# Gallery: smallest and largest legal MiM array
mimcap_array -unit 1 -rows 1 -columns 1 -groups {1}
mimcap_array -unit 20 -rows 6 -columns 6 -groups {6 6 6 6 6 6}

# Bias core PNPs, 1:8 in common centroid, and the smaller emitter
pnp_array -device pnp_05v5_W3p40L3p40
pnp_array -device pnp_05v5_W0p68L0p68
