"""Power from piecegrid's own ngspice runs: internal energy per arc and input pin, leakage per state.

Convention (measured against the kit's shipped tt tables, see docs/sequential-and-power.md, "Power"):
  arc rise_power / fall_power = E(VPWR) over the edge - 1/2 C_load VDD^2 - the input pin's own energy
    (one output switching; where several switch, internal.py shares the cell's own part),
  input pin rise_power / fall_power = E(VPWR) when the pin toggles and no output switches,
  leakage_power = VDD x (I(VPWR) + I(VPB)) in a DC state, cell_leakage_power = the mean over the states,
in capacitive_load_unit x voltage_unit^2 (pJ) and leakage_power_unit (nW).
"""
