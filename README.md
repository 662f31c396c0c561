# colmatch

colmatch is a Tcl package for Magic 8.3 that draws matched analog layout on
SKY130 and proves it with the kit's DRC and LVS decks, netgen and ngspice. It
is written for designers of read-out front ends who want matched devices drawn
for them: a common-centroid pair with dummies, an interdigitated ratioed
mirror, a MiM unit array, a segmented res_xhigh_po array, a 1:8
common-centroid pnp_05v5 array and closed tap guard rings. From these it
builds a low-noise two-stage Miller OTA, sized by Sansen's systematic method
on gm/ID tables, and a StrongARM latch behind it in an auto-zeroed
comparator.

Every primitive is one proc. It checks its parameters, paints its cell from
mask layers, saves `build/mag/CELL.mag` and writes `build/spice/CELL.spice`
from the same parameters. No kit cell or PCell is used.

## Set-up on a fresh machine

Two commands do everything:

```
make signoff    # builds every layout and netlist, then runs signoff run on each configuration
make test       # our own tests, ending with "N passed, N failed"
```

Both need `PDK_ROOT` pointing at a kit tree that holds sky130A (the default
is `/opt/pdk`), and Magic, netgen, ngspice, KLayout, tclsh with tcllib, and
`signoff` on the PATH. `.ci/run` installs the Debian packages it uses when
they are missing (make, tcl, tcllib, git, rsync and the base tools), after
`apt-get update`, and fails naming any tool that is still missing.

The checkout's path may hold capitals, hyphens and dots. A space in it stops
every bench, because ngspice splits the decks' `source` lines at it.

## Sign-off

The project needs the machine's `signoff` command. It runs the kit's KLayout
and Magic DRC, Magic extraction and netgen LVS, parasitic extraction and our
benches on the extracted netlists against the locked specification in
`signoff/miller_ota.limits.toml` and `signoff/strongarm.limits.toml`. Only a
run whose last line reads `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has failures that all stand in `signoff/pending`, each with its
reason, and the list also holds every part of the specification that is not
built yet.

After a run, `make doc` writes the cell sizes, areas and characterisation
figures of the primitives from the run's report into the primitives note.
`COMMIT=` names the commit of the run when it is not the one checked out.
`make note-schematic` then runs the OTA's benches on its schematic, and
`make note` writes the OTA's design note from both runs.

Every fault of the configuration is a patch under `tests/faults/` that
sign-off plants in a copy of the project:

| Fault | Patch | Caught by |
|---|---|---|
| `ring_gap` | one gap in a guard ring | `make check-layout`, `ring open` |
| `pair_no_dummies` | a pair drawn without dummies | `make check-layout`, `dummy missing` |
| `mirror_unmirrored` | a mirror's branches off the array centre | `make check-layout`, `centroid off` |
| `pair_unequal` | one unit moved from half B to half A | `make check-layout`, `unit count off` |
| `mirror_open_primitive` | every mirror primitive without its gate strap | `lvs` |
| `mim_spacing` | the MiM spacing rule lowered in `colmatch/rules.tcl` | `drc` |
| `cc_short` | the plate's riser of the OTA layout run on down to the out track | `lvs` |
| `mirror_open` | the OTA's load mirror drawn without its gate strap | `lvs` |
| `m6_quarter` | M6 at a quarter of its width in the design point | `spec:phase_margin`, not caught yet (pending) |
| `pair_missized` | half B of the OTA's input pair at 90 % of its finger width | `spec:offset_systematic` |

## Use

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% lappend auto_path /path/to/colmatch/colmatch
% package require colmatch
% colmatch::pair -device pfet_01v8 -w 5 -l 2 -fingers 4
cm_pair_pfet_w5_l2_f4x2_d1
```

| Proc | Options (defaults) | Ports |
|---|---|---|
| `colmatch::pair` | `-device nfet_01v8`, `-w 1`, `-l 0.15`, `-fingers 2` (per half in each row, even), `-dummies 1` (per row end), `-split 0`, `-well source` (pfet only: `source` or `vdd`), `-outdir build` | `da db ga gb s b`; `da db ga gb s` for a pfet with its well on the source; `da db ga gb sa sb b` split |
| `colmatch::mirror` | `-device nfet_01v8`, `-w 1`, `-l 1`, `-ratio {1 1}` (units per branch, the first diode-connected), `-dummies 1`, `-well source`, `-outdir build` | `ref out1 ... outN s b`; `ref out1 ... outN s` for a pfet with its well on the source |
| `colmatch::fet` | `-device nfet_01v8`, `-w 1`, `-l 0.15`, `-fingers 2` (even), `-dummies 1`, `-well source`, `-outdir build` | `d g s b`; `d g s` for a pfet with its well on the source |
| `colmatch::mimcap_array` | `-unit 10` (side of a square cap_mim_m3_1 unit, 1 to 20 um), `-rows 2`, `-columns 2` (inner units, up to 6 each), `-groups {4}` (units per group, summing to rows x columns, under the MiM rules below), `-outdir build` | `top1 ... topN bot` |
| `colmatch::res_array` | `-width 1.41` (0.35, 0.69, 1.41, 2.85 or 5.73 um), `-length 10` (body of one segment), `-segments 2`, `-taps {}` (segment boundaries brought out), `-dummy sub`, `-outdir build` | `a b t1 ... sub`, and the dummy net when it is not `sub` |
| `colmatch::pnp_array` | `-device pnp_05v5_W3p40L3p40` (or `pnp_05v5_W0p68L0p68`), `-dummies 1` (rings of dummy devices), `-outdir build` | `e1 e8 b c` |
| `colmatch::guard_ring` | `-type ptap`, `-box {x1 y1 x2 y2}` (nm, inner edge), `-net`, `-width 410` (nm) | the ring net |

The devices are nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt. A
finger is 0.42 to 10 um wide and from the model's minimum length (0.15 um,
0.35 um for pfet_01v8_lvt) to 8 um long, on the 0.005 um grid. The pair has
two rows in cross-coupled order (ABBA over BAAB) of two-finger units that
share their drain, so both halves have one centroid. In split-source mode the
diffusion breaks between every A and B unit, with a dummy gate on each side of
the break. Dummy gates sit on the body net, which turns them off.

The mirror draws two rows of two-finger units. The first row spreads the
branches from the centre outwards in proportion to their counts, and the
second row is the first reversed, so every branch has its centroid on the
array centre. Each branch has 2 r units, where r is its entry in the ratio
list, and at most 32 units stand in a row. The fet is one row of two-finger
units. Every primitive is drawn by one engine (`colmatch/array.tcl`) from a
plan of rows, so all share the same rails, straps, dummy bar and ring.
Magic writes NPC as each poly contact grown by 0.1 um and closes only gaps of
up to 0.26 um between the grown shapes. Where the contacts of two neighbouring
dummy gates would leave their NPC closer than npc.2 (0.27 um), the engine runs
the poly contact on across the gap in the dummy bar, so that Magic writes one
shape. The separate unit bars of a gate level never leave such a gap at the
engine's pitches, and a cell in which they would is refused.
`tclsh scripts/drc_sweep.tcl -jobs N` signs off the DRC of a fet at every
gate length on the 5 nm grid and at finger widths 35 nm apart, and writes the
note "DRC sweep of the array engine" in `doc/`. It runs outside CI and took
20 minutes with four jobs on a machine of eight cores that ran a second sweep
beside it.

The MiM array places its groups in common centroid, each unit paired with
its point reflection through the array centre, inside a ring of dummy units
whose plates both sit on `bot`. The bottom plate is one metal3 sheet, and
each group's top plates are strapped on metal5 over the rows to a metal4 bus
of that group. A set of groups is refused when it breaks one of three rules,
and the refusal names the rule:

| Rule | Requirement |
|---|---|
| odd-group | A group of odd count needs an odd number of rows and an odd number of columns, because its odd unit takes the centre unit. |
| single-unit | At most one group has a single unit, the one on the centre. |
| least-unit | N groups need a unit of at least 3.2 (N - 1) + 0.76 um on two rows or more and 3.2 (N - 1) + 0.74 um on one row, and never less than 1 um. Each group has a metal5 line over every unit row, the lines of a row stand at a pitch of 3.2 um (met5.1 plus met5.2), and the via4 of the outer lines must keep via4.2 across a row boundary. On one row the wide-metal4 space (met4.5b) between the pads of units above one another limits instead. At most seven groups fit on the 20 um unit. |

Further groups of odd count are placed two at a time, one on three units
whose offsets from the centre add up to nothing and the other on their
images. Within 6 x 6 units and seven groups there is always room for them.

The resistor array stands equal res_xhigh_po segments side by side, joins
them in series on metal1 and flanks them with a dummy segment on each side,
inside a p-tap ring on `sub`, which is the resistors' third terminal.

The pnp array is a 3 x 3 of the kit's emitter size with e1 in the middle
and the eight e8 around it, inside a ring of dummy devices whose emitters sit
on the base. The base is one n-well with n-tap stripes between all emitters
and a closed base ring; the collector is the substrate with a closed p-tap
ring.

The cells built by `make` are listed in `blocks/gallery/cells.tcl`.

## Blocks

Blocks are drawn from the primitives by a generator under `blocks/NAME/`,
which reads the design choices of its `design.tcl`, draws every primitive,
writes the block's netlist of primitive instances and, in Magic, places the
primitives and routes every net on metal3 and metal4 above them
(`colmatch/block.tcl`). The first block is `ota_bias`, the PTAT bias cell of
the Miller OTA (`make ota_bias`), with ports `vdd vss vbp tail out`. It holds
the OTA's bias mirror, one lvt array of the core's two pfets, M5 (the tail)
and M7 (the second stage's load), as the design point of `make sizing` gives
it. Its design note is "PTAT bias cell of the Miller OTA" in `doc/`. The same
run writes `build/bench/ota_bias.spice`, the devices that its benches put
around it: sources that hold `tail` and `out` at the design point's voltages,
one unit of the mirror as a current meter and a copy of R. The benches
include that file and name no device size of their own.

The second block is `miller_ota` (`make miller_ota`), ports `vdd vss inp inn
out`: the pfet input pair, the nfet load mirror, M6, Cc as a MiM group with
Rz as a res_xhigh_po array in series, and `ota_bias`, each the cell of the
design point. `blocks/miller_ota/layout.tcl` draws it around the bias cell:
the bias cell along the bottom, a channel of tracks for `tail`, `vss` and
`out` above it, the pair over the load mirror on one axis, M6 beside the
load on node 1, Rz above M6 and Cc, mirrored, beside both. Sign-off holds
every OTA row on its extraction with wire resistance (`parasitics = "rc"`).
Its design note is "Miller OTA" in `doc/`, which `make note` writes from
the last sign-off run and a run of the same benches on the schematic (the
command is in the note). Its benches include `build/bench/miller_ota.spice`,
which holds CL and the common-mode level of `blocks/miller_ota/design.tcl`:

| Bench | Figures | Circuit |
|---|---|---|
| `op` | supply current, offset, branch currents | follower at 0.35 V |
| `ac` | DC gain, GBW | open loop, DC set through a path that opens above 1 mHz |
| `loopgain` | phase margin, unity-gain frequency | follower, double injection |
| `noise` | density at 1 kHz and 100 kHz, with the pair, load, resistor bodies and rest | follower, `.noise` |
| `offset` | offset, one mismatch sample a run (40 for the sigma) | follower at 0.35 V |
| `psrr` | supply rejection at 10 kHz (also DC and 1 MHz) | follower, AC on vdd |
| `tran` | slew rate of the slower edge, settling to 0.1 % | follower, 0.25 to 0.45 V step and back |
| `range` | follower input range, output swing | slow ramps of a follower and a gain -1 amplifier |

ngspice runs the res_xhigh_po body as a B source, which has no thermal noise
in `.noise`. The noise bench therefore puts a noisy resistor with a
noiseless negative copy across each body that joins two nets, and
`benches/resistor_noise.tcl` sets it to the body's resistance at run time.
The bench must run on the schematic and on the flat extracted netlist alike,
so `benches/noise_circuit.tcl` finds the bodies in the run's `cells.spice`
and the deck loads its own circuit again with them (`source`). The same step
finds the devices of the pair and the load for the noise split by the
models and sizes of their cells in `build/spice`, and it fails when a group
does not find exactly its cell's device count. Wiring resistors join the
pieces of a net, so a dummy body on two pieces of `vss` still counts as a
dummy. The bench no longer includes `build/bench/miller_ota_noise.spice`,
which `make miller_ota` writes from the hierarchy, and
`tests/test_noise_circuit.tcl` compares that file with the step's result on
the built schematic.

The tran bench's slope is taken while the output is between 20 % and 80 % of
its step, which leaves out the input's feedthrough and the second stage's
kick. The range bench ramps its inputs at 0.2 V/ms in one transient run, because a
DC sweep in the compatibility mode of sign-off's ngspice solves each point
from scratch (0.5 s a point); at tt_27 the ramp's ends agree with a 5 mV DC
sweep within 3 mV.

Every bench whose netlist holds a res_xhigh_po body sources
`benches/resistor_tc.ctl` before its first analysis. ngspice turns the kit's
body into a B source and drops the temperature coefficient of its model, so
the step gives each body's B source the tc1 and tc2 of its own model with
`alter`, which keeps a sign-off run's mismatch draw. The note "Temperature
coefficient of res_xhigh_po in the bias cell" in `doc/` explains it.

## Tables and sizing

`make tables` sweeps nfet_01v8, pfet_01v8 and their lvt variants in ngspice
at the 15 transistor corners and writes gm/ID, ID/W, gds/ID, fT, Cgg/W, Cgd/W
and noise tables to `build/tables/` (about 3 minutes on two cores; remade only
when their sources change). `colmatch/sizing/sansen.tcl` holds Sansen's
Miller method in the square law and recomputes the worked cases of
"Systematic Design of Operational Amplifiers" in its tests.

`make sizing` sizes the Miller OTA on the tables at the 17 locked corners
(`colmatch/sizing/gmid.tcl`, `colmatch/sizing/miller_ota.tcl`) and writes the
design point to `build/sizing/miller_ota.tcl`, which the blocks read. After a
sign-off run, `make doc` writes the note "Sizing of the Miller OTA" with the
run's figures beside the predictions.

## Own checks

`make check-layout` runs `colmatch/check/check_layout.tcl` on every built
cell, on `ota_bias` and on `miller_ota` once its layout is built. It reads
the `.mag` files and finds the transistors, resistor bodies, MiM units and
pnp emitters from the paint. It fails with

- `ring open` on a guard ring that is not closed on tap, li and metal1 around
  the devices inside it. Tiles that meet only at a corner point do not join,
  as in Magic, and where the tap is closed its li and metal1 count only over
  the tap, so a dummy bar on the body net cannot bridge a gap. A pnp array
  needs a closed p-tap ring (collector) and n-tap ring (base).
- `dummy missing` on a diffusion island that does not start and end with a
  dummy gate, a resistor row without a dummy segment at each side, or a MiM
  or pnp array whose outer ring lacks a dummy unit.
- `centroid off` when a matched group (a pair half, a mirror branch, a MiM
  group or a pnp emitter group) has its centroid more than 0.005 um, one grid
  step, from the array centre on either axis. The generators put every group
  exactly on the centre.
- `unit count off` when the units of the groups differ from those that the
  generator states from its parameters (`-fingers`, `-ratio`, `-groups`) in
  the cell's `colmatch_groups` property, such as `ga 4 gb 4` for a pair or
  `e1 1 e8 8` for the pnp array, and `unit count not stated` when a cell with
  matched groups has no such property.

It prints the centroid of every group. A block is checked one primitive at a
time, each instance's cell in its own axes with the paint of the blocks up to
metal1 over it, and every line names the instance path from the top cell
(`miller_ota: BIAS/MIRROR: ...`). Blocks may hold blocks to any depth, and
an instance in any of Magic's eight orientations is judged as its cell on
its own. Positions, offsets and the sides of a row are then given in the top
cell's axes, so a sideways instance of an array that is off centre shows its
dx with the sign changed. The paint of a block inside another is judged as
that of the top cell. Metal2 and above of a block are its routing, which LVS
judges. A subcell's file is found as Magic finds it: a cell of that name
already read, the folder that the use names, the parent's folder, and then
the folders given with `-path`. The exit status is 0 for a clean run, 1 for
findings and 2 for a file that cannot be read, a missing subcell, a garbled
transform or an arrayed use.

The cases of `tests/test_check.tcl` in `tests/cases/` are small cells, some
typed by hand and some written by `mirror_cases.tcl` and `passive_cases.tcl`
beside them, and copies of built cells with shapes cut, moved or added,
written by `check_cases.tcl` from `build/mag`. The `nest_*` cases of
`tests/test_check_nested.tcl` are blocks typed by hand that hold those cells
one and two levels down, mirrored and turned.

## CI budget

The budget is for a machine of two cores.
`.ci/run` was run on a clean clone of commit 79fbafb with all its
processes held to two cores (`taskset -c 0,1 bash .ci/run`), while another
run used the other six cores. The step times of that run are below, beside
the plan's estimate for the finished project.

| Step | Measured on 2 cores | Estimate when all blocks exist |
|---|---|---|
| Install and tool check | 0 s | 1 min |
| Build (`make`: 40 primitive cells, the tables, the sizing, `ota_bias`, `miller_ota` with its layout, and their bench devices) | 213 s | 5 min |
| `make test` (2166 cases, with `make check-layout`) | 423 s | 8 min |
| `signoff run signoff/miller_ota.toml` (DRC, LVS, extraction of 42 cells, the OTA's rows on its extraction with wire resistance with its eight benches at 17 corners and 40 offset samples, 1610 s, the primitives' and bias cell's rows, 10 faults, 676 s of them) | 2287 s | 38 min |
| `signoff run signoff/strongarm.toml` | not built yet | 15 min |
| Total | 2923 s (48.7 min) | about 66 min, against 60 min |

The OTA's spec step takes 27 minutes on two cores because every bench runs
on an extraction of 12,500 wire resistors. The tran bench alone spends about
50 s a corner even with KLU. With the StrongARM's estimate the total passes
60 minutes, so the issue that adds the latch must make the slowest benches
shorter first (fewer points, one deck for several analyses), never fewer
corners or rows.
