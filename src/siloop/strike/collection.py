"""The explicit geometric charge-collection model that carries layout geometry into strike numbers.

Two mechanisms, each with its source; kit numbers where the kit has them, the rest stated as
assumptions (the report prints every parameter next to the result it produced).

1. Charge sharing between two drains (storage_drain_spacing). A drain at edge-to-edge distance d
   from the struck drain collects the fraction f(d) = exp(-d / LAMBDA_SHARE_UM) of the struck
   drain's charge. Form: shared charge falls with spacing, dominated by diffusion, in 130 nm bulk
   CMOS (O. A. Amusan et al., "Charge collection and charge sharing in a 130 nm CMOS technology",
   IEEE Trans. Nucl. Sci. 53(6), 3253-3258, 2006). LAMBDA_SHARE_UM = 1.0 um is our assumption
   (not calibrated for SG13G2). A two-node upset needs f(d) * Q_dep >= Qcrit of the second node:
   LET2(d) = Qcrit / (10.4 fC/um * depth * f(d)).

2. Well / substrate potential modulation (tap_distance, guard_ring_width). The majority-carrier
   current of a strike flows through the well to its tap ring; the well potential rises by
   I * R_tap and once it reaches V_ON the source junction turns on (parasitic bipolar
   amplification of the collected charge: B. D. Olson et al., IEEE Trans. Nucl. Sci. 52(6),
   2132-2136, 2005; well contacts and guard bands shorten this: B. Narasimham et al., "Effects of
   guard bands and well contacts in mitigating long SETs in advanced CMOS processes", IEEE Trans.
   Nucl. Sci. 55(3), 1708-1713, 2008). R_tap = radial spreading in the well from the drain
   (radius R_DRAIN_UM) to a ring at the tap distance, R_sh/(2 pi) ln((r0 + d)/r0), plus the ring
   contact resistance RHO_TAP / (w * perimeter). R_sh = 3 kOhm/sq is the kit's pwell value (Magic
   extraction tech, from the SG13G2 layout rules section 6.5; the kit gives none for NWell, we use
   the same); RHO_TAP from the kit ptap1/ntap1 model (262.8 Ohm for a 0.78 x 0.78 um tap,
   libs.tech/ngspice/models/resistors_mod.lib). All of the strike current is assumed to flow
   laterally (conservative). The onset charge Q_bip = V_ON / (R_tap * peak current per coulomb of
   the fastest pulse of the sweep).
"""

from __future__ import annotations

import math

from .let import DEPTH_UM, FC_PER_UM_PER_LET
from .pulse import TAUS

LAMBDA_SHARE_UM = 1.0          # assumed diffusion sharing length (um)
R_SH_WELL = 3000.0             # Ohm/sq: kit pwell (Magic extract tech); NWell assumed equal
RHO_TAP = 262.8 * 0.78 * 0.78  # Ohm um2: kit ptap1/ntap1 resistance times its area
R_DRAIN_UM = 0.37              # half the sl_inv_1 NMOS width (0.74 um): the struck drain's radius
V_ON = 0.6                     # V: source junction turn-on
RING_PERIMETER_UM = 2 * (1.44 + 1.50)  # inner perimeter of the ring round one 3-site row (um)

# The constants above that no kit number or measurement gives (the reports print them as such).
ASSUMED = (f"sharing length {LAMBDA_SHARE_UM} um", "NWell sheet resistance = pwell", "all well current lateral")
SOURCE = "collection model"    # what every figure of this module is (no layout is struck here)


def share_fraction(d_um: float, lam: float = LAMBDA_SHARE_UM) -> float:
    return math.exp(-d_um / lam)


def let_double(qcrit_fc: float, d_um: float, lam: float = LAMBDA_SHARE_UM) -> float:
    """LET whose shared charge at spacing d reaches ``qcrit_fc`` on the neighbouring drain."""
    return qcrit_fc / (FC_PER_UM_PER_LET * DEPTH_UM * share_fraction(d_um, lam))


def r_tap(tap_um: float, ring_w_um: float) -> float:
    """Ohm from the struck drain to the rail through the well and the ring."""
    spread = R_SH_WELL / (2 * math.pi) * math.log((R_DRAIN_UM + tap_um) / R_DRAIN_UM)
    return spread + RHO_TAP / (ring_w_um * RING_PERIMETER_UM)


def peak_per_coulomb(tr: float, tf: float) -> float:
    """Peak of the double exponential per coulomb (1/s)."""
    t = tr * tf / (tf - tr) * math.log(tf / tr)
    return (math.exp(-t / tf) - math.exp(-t / tr)) / (tf - tr)


def q_bipolar_fc(tap_um: float, ring_w_um: float) -> float:
    """Strike charge (fC) whose well current lifts the well by V_ON (fastest pulse of the sweep)."""
    ipc = max(peak_per_coulomb(tr, tf) for tr, tf in TAUS)
    return V_ON / (r_tap(tap_um, ring_w_um) * ipc) * 1e15


def let_of_fc(q_fc: float) -> float:
    return q_fc / (FC_PER_UM_PER_LET * DEPTH_UM)
