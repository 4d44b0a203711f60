"""One member's verdict from one batched check: passed, failed (and why), or undecided.

``error`` is set when the check could not decide for this member (its witness or its circuit is
missing from the report, the report could not be read): that is never a pass, and never a catch
of a damage either; whoever reads the verdict raises on it (``decided``).
"""

from __future__ import annotations

from dataclasses import dataclass, field

from siloop.errors import SiloopError


@dataclass
class MemberVerdict:
    check: str
    member: str
    failed: bool = False
    detail: str = ""
    counts: dict[str, int] = field(default_factory=dict)
    error: str | None = None

    def decided(self) -> "MemberVerdict":
        """Itself; SiloopError naming the member when the check did not decide."""
        if self.error:
            raise SiloopError(f"{self.check} gave no verdict for {self.member}: {self.error}")
        return self

    def as_dict(self) -> dict:
        return {"check": self.check, "member": self.member, "failed": self.failed,
                "detail": self.detail, "counts": self.counts, "error": self.error}

    @staticmethod
    def from_dict(d: dict) -> "MemberVerdict":
        return MemberVerdict(d["check"], d["member"], d["failed"], d["detail"], d["counts"], d["error"])


def summary(counts: dict[str, int]) -> str:
    return ", ".join(f"{k} {v}" for k, v in sorted(counts.items()))
