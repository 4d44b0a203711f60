"""Datasheets: every cell of ours beside the nearest kit cell (`siloop datasheet CELL|all`)."""
