"""Runners for the kit's verification tools: KLayout DRC and LVS, Magic extraction, Netgen LVS."""
