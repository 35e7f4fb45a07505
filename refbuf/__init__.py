"""nepheline-refbuf: product code around the 1.500 V reference-line buffer macro."""
