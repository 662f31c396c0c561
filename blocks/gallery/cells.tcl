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
