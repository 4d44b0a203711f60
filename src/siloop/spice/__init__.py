"""Circuit simulation: ngspice batch runs with the kit models, .measure parsing."""
