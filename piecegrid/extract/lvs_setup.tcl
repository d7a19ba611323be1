# piecegrid: Netgen LVS setup for an extracted cell against the kit's plain netlist.
# Filled by piecegrid/extract/lvs.py. The kit's setup gives the device rules (permutable
# source/drain, parallel fingers merged, W/L compared within 1 %); the parasitic
# capacitors Magic writes as plain C elements (netgen class "c") are not in the plain
# netlist and carry no connectivity, so they are ignored on both sides.
source {{kit_setup}}
foreach circuit {1 2} {
    catch {ignore class "-circuit$circuit c"}
}
