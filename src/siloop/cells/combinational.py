"""Static CMOS logic: inverters, buffers, NOR2/3/4 and AND2, as Euler-path gate rows."""

from __future__ import annotations

from .spec import CellSpec, Gate


def _g(*nets: str) -> tuple[Gate, ...]:
    return tuple(Gate(n=x, p=x) for x in nets)


def _alt(k: int, a: str, b: str) -> tuple[str, ...]:
    """k+1 S/D nodes alternating a, b, a, ... (fingers sharing source and drain)."""
    return tuple(a if i % 2 == 0 else b for i in range(k + 1))


def inv(drive: int) -> CellSpec:
    return CellSpec(name=f"sl_inv_{drive}", inputs=("A",), outputs=("Y",), function={"Y": "~A"},
                    gates=_g(*["A"] * drive), n_sd=_alt(drive, "VSS", "Y"), p_sd=_alt(drive, "VDD", "Y"),
                    kit_ref=f"sg13g2_inv_{drive}", description=f"inverter, drive {drive}")


def buf(drive: int) -> CellSpec:
    # First stage one finger between net `n1` and the rail, then `drive` output fingers.
    gates = _g("A", *["n1"] * drive)
    n_sd = ("n1",) + _alt(drive, "VSS", "X")
    p_sd = ("n1",) + _alt(drive, "VDD", "X")
    return CellSpec(name=f"sl_buf_{drive}", inputs=("A",), outputs=("X",), function={"X": "A"},
                    gates=gates, n_sd=n_sd, p_sd=p_sd, kit_ref=f"sg13g2_buf_{drive}",
                    description=f"buffer, drive {drive}")


def nor(k: int) -> CellSpec:
    ins = tuple("ABCD"[:k])
    n_sd = _alt(k, "VSS", "Y")                       # parallel NMOS, alternating rail and output
    p_sd = ("VDD",) + tuple(f"p{i}" for i in range(1, k)) + ("Y",)   # series PMOS
    expr = "~(" + " | ".join(ins) + ")"
    return CellSpec(name=f"sl_nor{k}_1", inputs=ins, outputs=("Y",), function={"Y": expr},
                    gates=_g(*ins), n_sd=n_sd, p_sd=p_sd, kit_ref=f"sg13g2_nor{k}_1",
                    description=f"{k}-input NOR")


def and2() -> CellSpec:
    # NAND2 (series NMOS nb-A-m-B-VSS, parallel PMOS VDD-A-nb-B-VDD) then an inverter nb -> X.
    return CellSpec(name="sl_and2_1", inputs=("A", "B"), outputs=("X",), function={"X": "A & B"},
                    gates=_g("A", "B", "nb"), n_sd=("nb", "m", "VSS", "X"),
                    p_sd=("VDD", "nb", "VDD", "X"), kit_ref="sg13g2_and2_1",
                    description="2-input AND (NAND2 + inverter)")


def cells() -> list[CellSpec]:
    return [inv(1), inv(2), inv(4), buf(2), buf(4), nor(2), nor(3), nor(4), and2()]
