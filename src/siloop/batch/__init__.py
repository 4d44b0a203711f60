"""Batched sign-off: many cells (built cells, abutment arrays, damaged copies) in one GDS, each
under its own cell name, through one run of each tool (kit DRC, kit LVS, our hardening deck,
Magic + Netgen), every member keeping its own verdict."""
