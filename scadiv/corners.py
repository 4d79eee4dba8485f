from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    library: str  # hbt, res and cap corner libraries: typ, bcs or wcs
    temperature: float
    vdd: float
    vddl: float

    def libraries(self):
        """The kit's mismatch libraries for the mirror's devices."""
        return [("cornerHBT.lib", f"hbt_{self.library}_mismatch"), ("cornerRES.lib", f"res_{self.library}_mismatch")]


CORNERS = {corner.name: corner for corner in (
    Corner("typical", "tt", "typ", 27.0, 3.3, 1.2),
    Corner("slow_cold", "ss", "wcs", -40.0, 3.0, 1.08),
    Corner("fast_hot", "ff", "bcs", 125.0, 3.6, 1.32),
)}
