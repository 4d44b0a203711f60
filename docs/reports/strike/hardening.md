# Hardening table: strike evidence (sl_dff_1, typ)

Reference: Qs = 25.5 fC, the smallest Qcrit of sl_dff_1 (its weakest storage node; build/strike/sl_dff_1/typ.json), LET1 = 1.23 MeV cm2/mg at a 2 um collection depth. Criterion: the geometric mechanism needs at least 2 x the charge/LET of that single-node upset. Model and sources: src/siloop/strike/collection.py (Amusan 2006 sharing; Olson 2005 and Narasimham 2008 well potential; kit pwell 3 kOhm/sq and ptap1 262.8 Ohm). Assumed, not calibrated for SG13G2: sharing length 1.0 um, NWell sheet resistance = pwell, all well current lateral.

Basis: 0 of 3 entries struck in a layout; the rows' sources: collection model. No layout with a narrower ring, closer drains or farther taps was struck.

## storage_drain_spacing

| spacing (um) | shared fraction | LET2 (MeV cm2/mg) | LET2/LET1 | meets |
|---|---|---|---|---|
| 1.00 | 0.368 | 3.34 | 2.72 | yes |
| 0.50 | 0.607 | 2.02 | 1.65 | no |

## tap_distance

| tap distance (um) | ring width (um) | R_tap (Ohm) | Q_bip (fC) | Q_bip/Qs | meets |
|---|---|---|---|---|---|
| 1.50 | 0.30 | 864 | 81.3 | 3.18 | yes |
| 3.00 | 0.30 | 1145 | 61.3 | 2.40 | yes |
| 15.00 | 0.30 | 1870 | 37.6 | 1.47 | no |

## guard_ring_width

| tap distance (um) | ring width (um) | R_tap (Ohm) | Q_bip (fC) | Q_bip/Qs | meets |
|---|---|---|---|---|---|
| 1.50 | 0.30 | 864 | 81.3 | 3.18 | yes |
| 1.50 | 0.15 | 955 | 73.6 | 2.88 | yes |

Made by `siloop strike hardening --corner typ` on 2026-12-21 (tree of a32431b with changes); inputs ff31d74c3e2aa91e, sha256 0658b3ad7dd17e25.
