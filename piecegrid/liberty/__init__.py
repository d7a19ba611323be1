"""Liberty files: writing piecegrid's own, reading them back and reading the kit's reference tables."""
