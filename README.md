# gorgebias

gorgebias is a library of Magic layout primitives for IHP SG13G2, written as
the Tcl package `gorgebias`, and the 10 uA self-biased current reference
`ref10u` that is built from them. The reference is a delta-VBE/R loop of
npn13G2 devices in a 1:8 ratio with rppd resistors. The library draws the
3x3 npn13G2 centroid array, the interleaved rppd array, the common-centroid
MOS mirror, the interdigitated MOS pair and the substrate and n-well guard
rings, each signed off on its own test cells. The MIM capacitor is not drawn
yet.

## ref10u

The reference exists as an xschem schematic, `blocks/ref10u/ref10u.sch`,
drawn with the kit's symbols. `make schematics` netlists it into
`build/netlist/ref10u.spice`. Its layout is drawn by `layout/ref10u.tcl` from
the primitives and joined by the wiring procedures of the package, and
`make layout` builds it into `build/gds/ref10u.gds`. The build extracts the
GDS with Magic and fails where a MOS terminal sits on a net that the
schematic does not name. The circuit, its layout, its figures and its
start-up study are in the ref10u datasheet.

| port | direction | description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground and the only substrate net |
| EN | input | active high, driven to VDD when high; low turns the block off |
| IOUT | output | sources 10 uA into 0 V to VDD - 1.2 V |

The benches in `benches/ref10u/` are plain ngspice decks fed from `{vdd}`:
`dc`, `line`, `pd`, `ramp` and `enable`. The settle time, the highest VCE and
the line sensitivity are measured by `settle.inc`, `vce.inc` and `line.inc`,
which the unit tests also run on synthetic waveforms in `tests/cases/`.

The sign-off command runs each deck through `benches/ref10u/fallback.tcl`,
which tries the operating-point strategies of the deck in a fixed order, each
in an ngspice run of its own, and prints the figures of the first one that
converges on the running core, with a line that names it. A strategy whose
log holds an ngspice error gives no figure at all, and where every strategy
fails nothing is printed under a figure's name and the run is voided. The
`dc`, `line` and `pd` decks include the netlist without its capacitors, which
carry nothing at dc, and the `ramp` and `enable` decks run with the KLU
solver, because the coupling capacitors of the extracted netlist made the
default solver's factoring about 75 times slower.

| bench | strategies, in order |
|---|---|
| `dc`, `line` | the deck as written; without `.option noopiter`; without the `.nodeset`; a `.nodeset` of every net from the end of a 1 us supply ramp |
| `pd` | the deck as written; without `.option noopiter`; from the end of a supply ramp |
| `ramp` | the deck as written; `uic` from the zero state |
| `enable` | the deck as written; `.ic` of every net from the end of a supply ramp with `uic` |

The `dc` and `line` strategies that land on the dead core (an output current
under 1 uA) are passed over. Where every strategy that converges lands there,
the first one's figures are printed and the rows judge them. Outside the
sign-off command it runs as
`tclsh benches/ref10u/fallback.tcl dc --header FILE --netlist FILE --dir DIR`,
with a header written by `tclsh benches/ref10u/header.tcl CORNER TEMP OUT ?SEED?`,
where a seed selects the kit's mismatch sections.

## Loop tool

`loops/gorgeloops.tcl` lists the positive feedback loops of any SPICE
netlist, after the thesis on operating-point uniqueness. It maps every device
to a weighted graph, drops the held nodes and lists the loops of even weight
with Johnson's algorithm:

```
tclsh loops/gorgeloops.tcl loops build/netlist/ref10u.spice
```

Its `returnmap` command breaks the loops at the node that the rules allow,
sweeps the break in ngspice up and down and counts the stable crossings of the
return map, with each dead span that the closed loop finds as one state.
It is the `returnmap` bench of `signoff/ref10u.toml`. Each command prints its
options with `--help`. Its output, errors and the rules that go beyond the
thesis are in the loop tool manual. `make loops` compares the lists of `ref10u`, of its
schematic and of its layout extracted with and without wire resistance, with
`tests/cases/ref10u.loops` and fails on a new or a missing loop. The
unit tests run the tool on its cases in `tests/cases/` and compare every list
with networkx's `simple_cycles` on the same edge list.

| file | stage |
|---|---|
| `loops/gorgeloops.tcl` | command line and help; sources the rest |
| `loops/netlist.tcl` | reading and flattening SPICE (`gorgeloops::netlist`) |
| `loops/graph.tcl` | nets, held nodes, orientation and the circuit graph (`gorgeloops::graph`) |
| `loops/cycles.tcl` | strongly connected components and Johnson's search (`gorgeloops::cycles`) |
| `loops/feedback.tcl` | positive loops, loop lists and break nodes (`gorgeloops::feedback`) |
| `loops/ngspice.tcl` | one ngspice run and its error lines (`gorgeloops::ngspice`), shared with the bench strategies |
| `loops/returnmap.tcl` | sweeps, map judgement and closed-loop runs (`gorgeloops::returnmap`) |
| `loops/spans.tcl` | marked points, spans, dead regions and the counts (`gorgeloops::returnmap`) |

## Primitives

The procedures draw into the current Magic cell, take their sizes in um and
label their terminals on metal with the net names they are given. A
primitive makes no port, so a block drawn from primitives keeps its own ports
and its schematic's net names. A test cell's script ends with
`gorgebias::make_ports`, which turns the labels drawn into it into ports. A
bad argument is refused with an error that names it.

| procedure | arguments | draws |
|---|---|---|
| `gorgebias::npn_array` | x y ?rows columns centre ring device? | 3x3 npn13G2 array of the kit's cell; the centre unit is group `centre` (default 1), the eight ring units group `ring` (default 2); C, B and E of each group end on Metal4 above the array as `C1`, `B1`, `E1`, `C2`, `B2`, `E2` |
| `gorgebias::rppd_array` | x y width length units names ?dummies device? | rppd units for each resistor in `names`, `units` of each or one count for each name, interleaved (ABBA for equal counts, mirrored halves for unequal ones), joined in series on Metal3, with `dummies` units at each end tied to the substrate ring; terminals `NAME1` and `NAME2` on Metal2; returns the box for the ring |
| `gorgebias::mirror_cc` | x y ?option value ...? | common-centroid row of `sg13_hv_pmos` or `sg13_hv_nmos` units: `device`, `w`, `l` and `fingers` of one unit, `units` (each name with its count, `{MP1 1 MP2 1 MP3 2}`), `nets` (each name with `{drain gate source}`), `dummies` at each end; one name draws a single transistor; returns a dict with the box and the Metal2 tracks of every net |
| `gorgebias::pair_id` | x y ?option value ...? | interdigitated pair, ABBA ABBA, of `names` A and B with `w`, `l` and `fingers` each, `nets` as above, `diffusion shared` (common source) or `separate` (no common terminal), `dummies` at each end; returns the same dict |
| `gorgebias::mos_column` | x y device devices ?spacing? | single transistors stacked upwards, each `{name w l {drain gate source}}` drawn by `mirror_cc` with one finger and no dummies; returns the rows and their box |
| `gorgebias::ring_sub` | x1 y1 x2 y2 ?width net? | closed ptap ring outside the box, at least 0.78 um wide (default), on Metal1, labelled `VSS` |
| `gorgebias::ring_nwell` | x1 y1 x2 y2 ?width net? | closed ntap ring outside the box in an n-well over the box and the ring, on Metal1, labelled `VDD` by default; returns the well's outline |
| `gorgebias::tie` | row net x ?side? | carries a track of a MOS row on Metal2 to x and down to Metal1, where a ring or a wire takes it |
| `gorgebias::make_ports` | ?names? | ports of the current cell from the labels drawn into it, once for each name |
| `gorgebias::relabel` | names | the labels of a primitive's terminals (`C1`, `R2A1`) renamed to the block's nets, in pairs |
| `gorgebias::trial` | command | the result of a drawing call made in a scratch cell, which is then deleted; sizes a part before it is placed |
| `gorgebias::npn_columns` | x y ?centre ring? | the Metal4 columns of an npn array drawn at x y, as `{terminal group x bottom top}` |
| `gorgebias::route_point` | net x y ?level? | a point of a net on Metal1 to Metal4, carried up to Metal4, whose drop keeps 1 um from every other |
| `gorgebias::route_exits` | row nets x | each named track of a MOS row carried right on Metal2 to a point of its own, from x on |
| `gorgebias::route_buses` | y count | a Metal4 drop from every point to a Metal5 bus of its net, the buses on at most `count` tracks 1 um apart from y up; refuses a net with one point and a band too small |

In Magic:

```
lappend auto_path /path/to/gorgebias/lib
package require gorgebias
```

Every finger of a matched set sees the same diffusion around it: the devices
of a `mirror_cc` or `pair_id` row have the same multiset of {SA, SB}, the
distances from a gate to the two ends of its diffusion island, scaled to a
common finger count. The rows are drawn in islands of two fingers, or of one
where neighbours share no net, and the fingers of a shared-diffusion pair sit
between dummies on the nets of the end strips. The generator computes SA and
SB from its own placement and refuses a row that breaks the rule, naming the
device and the figures. `layout/surroundings.py GDS CELL` measures the same
figures from a written GDS, and the unit tests compare the two for every
matched test cell.

The npn13G2 devices are the kit's own cell, read with `gds readonly true`,
because Magic's npn generator writes GDS that the kit's DRC deck refuses.
Magic writes rppd without EXTBlock, so `layout/extblock.py` adds it to every
cell that holds a resistor body after the GDS is written. The MOS rows are
drawn from Magic's thick-oxide device layers, so that fingers of two devices
can share one diffusion.

## Test cells

| cell | contents | ports |
|---|---|---|
| `npn3x3` | `npn_array` in its own `ring_sub` | C1 B1 E1 C2 B2 E2 VSS |
| `rppd_pair` | two resistors of four 0.5 x 4 um rppd units, one dummy at each end | A1 A2 B1 B2 VSS |
| `rppd_pair_wide` | two resistors of four 2 x 12 um rppd units, one dummy at each end | A1 A2 B1 B2 VSS |
| `rppd_trio` | three resistors of three 1 x 3 um rppd units, two dummies at each end | A1 A2 B1 B2 C1 C2 VSS |
| `rppd_unequal` | resistors of 2, 20 and 16 units of 1 x 3 um, one dummy at each end | A1 A2 B1 B2 C1 C2 VSS |
| `ring_sub_test` | one 0.5 x 2 um rppd unit in a 1 um `ring_sub` | R1 R2 VSS |
| `ring_nwell_test` | one 4/1 PMOS in `ring_nwell` inside `ring_sub` | d g VDD VSS |
| `mirror_p` | the PMOS mirror of `ref10u`: MP1, MP2 and MP3 of 1, 1 and 2 units of 12/6 in 2 fingers, in `ring_nwell` | pm1 pm2 pm3 pg VDD VSS |
| `mirror_n` | the start-up mirror of `ref10u`: MNS1 and MNS2 of 1 and 12 units of 2/2 | sb ms VSS |
| `pair_n_sep` | MN1 and MN2 of `ref10u`, 80/6 in 8 fingers, separate diffusions | ng va n2 vb VSS |
| `pair_n_shared` | an NMOS pair of 20/2 in 4 fingers with a common source, shared diffusion | da ga db gb s VSS |
| `single_n` | MNS4 (0.5/4) and MNI (1/0.5) of `ref10u` and a 0.3/20 NMOS in a `mos_column` | su ng enb en dw gw sw VSS |
| `single_p` | MPS1 (0.3/30) and MPI (1/0.5) of `ref10u` in a `mos_column`, in `ring_nwell` | sb gs enb en VDD VSS |

Each script in `layout/` draws one cell, and `layout/build.tcl` runs it in
Magic and writes `build/gds/CELL.gds`. The schematics in `cells/` are written
apart from the layout scripts. Measured figures of these
cells are in the primitives datasheet.

## Use

On a fresh machine with the tools below:

```
make          # layouts, schematic netlists, extracted netlists and the sign-off runs
make test     # loop lists and unit tests beside the sign-off runs
make picture  # the layout picture of the ref10u datasheet, outside CI
make study    # ref10u without its start-up, outside CI: the ramp and the return map at nine points
make plots    # return maps of ref10u at tt, 27 C and slow, -40 C, outside CI (needs gnuplot)
make loops    # the loop lists of ref10u, drawn and extracted, against tests/cases/ref10u.loops
make bench-loops  # loop tool against networkx on large netlists, outside CI
bash loops/cost.sh   # cost of the return map against one ramp transient, outside CI
```

`.ci/run` installs what is missing, checks every tool, and calls `make test`,
which runs `make loops` and the unit tests, which read its extracted
netlist, beside the sign-off runs. The Makefile
and `.ci/run` set `PDK=ihp-sg13g2`, because the kit's `.spiceinit` builds its
model path and OSDI files from `$PDK` and a shell may name another kit.
`make latch` runs the two-state bench of the diode-connected latch case, and
a unit test runs it with another kit named in the calling shell.

## Tools

| tool | used for |
|---|---|
| xschem 3.4 | schematics, netlisted headless |
| Magic 8.3 | layout generation and extraction |
| KLayout with its Python module (`$PYTHON_EXE`) | the kit's DRC deck and `layout/extblock.py` |
| netgen | LVS |
| ngspice 45 | benches |
| tclsh 8.6 | the unit tests and the loop tool |
| Python 3 with networkx (`python3` on PATH) | the second computation of the loop lists |
| gnuplot | `make plots` only |
| `signoff` | the project's sign-off |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, Magic technology and DRC deck |

## Sign-off

`signoff run signoff/primitives.toml` judges the primitives' test cells:
the kit's KLayout DRC, LVS by Magic extraction and netgen, extraction, and the
rows of `signoff/primitives.toml` simulated on the extracted netlists at the
corners of the locked limits. `signoff run signoff/ref10u.toml` judges the
reference in the same way on the netlist extracted from its layout, and ends
`SIGNOFF OPEN` while rows of the specification are still open. Only a
last line of `SIGNOFF PASS` is signed off. Items not met yet are listed in
`signoff/pending`, which CI prints.
