"""Magic-extracted netlists of kit cells, for the characteriser's `--netlist` (issue 13, extraction part).

    python -m piecegrid extract --cells nand2_1,fa_1 --method c|rc --out build/extracted

writes OUT/extracted_<method>.spice (every cell, one .subckt each) and OUT/extracted_<method>.json
(each net's capacitance). Per cell (flow.py): `extract.tcl` is filled and run by
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` in
OUT/work/<method>/<cell>/; the layout is the kit's mag/<cell>.mag (loaded, never saved), `extract path`
points at the work folder (a test checks no .ext appears in the kit), `extract style ngspice`, Magic's
default extract options (no `extract no all`), `ext2spice cthresh 0 rthresh 0`, `subcircuit top on`,
`hierarchy off`, `format ngspice`, no `ext2spice lvs`. Method "c": that netlist. Method "rc":
`extract do resistance`, `extresist all`, `ext2spice extresist on`; the same Magic session also writes
the C-only netlist of that extraction, which LVS and the capacitance correction use.

Units. Magic writes `w=1 l=0.15 ad=0.26 ...` in microns without a unit (the kit's magicrc sets
`ext2spice scale off`); the deck's `.option scale=1e-6` makes that 1 um, exactly what the plain
netlist's `w=1e+06u` gives (ngspice `show`: w 1e-06 / 6.5e-07, l 1.5e-07 for both; ad 2.6e-13 m^2).
Capacitors (fF) and resistors (ohm) are absolute; scale does not touch them.
tests/test_extract.py checks it by simulation: the same DC output current, extracted and plain.
The extraction also gives every device its junction areas (ad/as/pd/ps), which the plain netlist lacks.

Ports and names. The .subckt line is rewritten in the plain subckt's port order (same names or
refused); model names mapped to the plain netlist's (Magic 8.3.629 with the kit's tech already writes
sky130_fd_pr__nfet_01v8 / pfet_01v8_hvt; older aliases are mapped in netlist.MODEL_ALIASES).

LVS (lvs.py). `netgen -batch lvs "<extracted> cell" "<plain> cell" <setup> <log>`; the setup sources the
kit's sky130A_setup.tcl (W/L within 1 %, parallel fingers merged) and ignores netgen class `c` (the
kit's setup does not: Magic's parasitic C elements would otherwise be unmatched devices). Pass means
"Circuits match uniquely", no property error, pins matched; anything else is a PiecegridError naming
the cell. The LVS is run on the C-only netlist for both methods: with R the resistors split each net
into nodes (A, A.t0, A.n1, ...), so the R netlist is instead tied to the LVS-clean C-only one by
netlist.check_rc_structure: identical devices once the split nodes fold back to their nets, and each
net's resistors connected together and touching no other net.

The R flow's capacitance, measured (Magic 8.3.629, the ten cells of cli.CELLS). Magic's R netlist keeps
the coupling capacitors on each net's top node and ALSO puts the net's whole capacitance to substrate
(VNB) over the resistor nodes (its `**FLOATING` capacitors). Total capacitance per net, R netlist over
the C-only netlist of the same extraction: signal ports 1.23-1.95x (median 1.55; nand2_1 Y 0.555 ->
1.046 fF, clkinv_8 Y 3.08 -> 6.01 fF), VPWR/VGND/VPB 1.13-1.74x (median 1.31), internal nets
0.77-1.32x (median 1.00: a net that loses its top node also loses its coupling capacitors and keeps
only its total to substrate); all nets but VNB 94.6 -> 126.8 fF (1.34x). So the doubling is real
here. Correction (netlist.correct_rc): per resistor-split net, its capacitors to substrate are scaled
by k = (C-only total - coupling kept) / (to substrate) so the net's total equals the C-only extraction's
(k 0.05-1.29 over these cells; after it every net but VNB matches to within 1e-14 fF). The coupling stays
where Magic put it (the net's top node); coupling Magic dropped from internal nets is, after the
correction, capacitance to substrate on both nets. The C-only netlist written in the R session differs
from a plain C session's by under 1 % per net (`extract do resistance`).

Against the kit's shipped tt tables (median |error| at the shipped 7x7 index points, default arcs,
all four tables; `python -m piecegrid.extract.shipped`, see reports/extraction-tt.md), pooled over the
ten cells: plain 18.5 %, C only 6.5 %, R and C (corrected) 10.0 %. C only is within 10 % on 9 of 10
cells (xnor2_4 16.6 %); R and C is best on the large cells (clkinv_8 1.9 %, xnor2_4 5.0 %) and makes
the small ones slower than shipped (signed median -8 to -14 %).
"""

from .flow import METHODS, extract_cell, extract_library, library_path

# The library's one method (never chosen per cell): C only, by the pooled figures above (6.5 % against
# 10.0 % for R and C; each table within 10 %: cell_rise 6.7, cell_fall 5.5, rise_transition 8.5,
# fall_transition 5.4 %, where R and C's rise_transition reached 16.6 %).
LIBRARY_METHOD = "c"

__all__ = ["LIBRARY_METHOD", "METHODS", "extract_cell", "extract_library", "library_path"]
