"""napreg's own measurements on ngspice output (product code, tested in tests/)."""
