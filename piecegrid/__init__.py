"""piecegrid: how much a timing library loses to its own table grid.

The flow, one module (or sub-package) a step:
    kit -> decks -> ngspice -> measure -> models -> liberty -> checks (STA/Yosys) -> report
"""

__version__ = "0.1.0"
