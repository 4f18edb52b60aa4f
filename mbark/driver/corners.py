# ---------------------------------------------------------------------------
# corners.py  corners of the driver and their kit library lines
# ---------------------------------------------------------------------------

import os
import pathlib
from dataclasses import dataclass

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float               # V
    temperature: float       # C
    resistor: str
    capacitor: str

    def at(self, vdd=None, temperature=None):
        """The same process, resistors and capacitors at another supply or temperature."""
        return Corner(self.name, self.process, self.vdd if vdd is None else vdd,
                      self.temperature if temperature is None else temperature,
                      self.resistor, self.capacitor)

    def header(self):
        """Library, temperature and supply lines of an ngspice deck."""
        return [f".lib {KIT}/cornerMOSlv.lib mos_{self.process}",
                f".lib {KIT}/cornerRES.lib res_{self.resistor}",
                f".lib {KIT}/cornerCAP.lib cap_{self.capacitor}",
                f".temp {self.temperature:g}", f".param vdd={self.vdd:g}"]


# the corners of the locked limits file
CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 1.2, 27, "typ", "typ"),
    Corner("ss_hot", "ss", 1.08, 85, "wcs", "wcs"),
    Corner("ff_cold", "ff", 1.32, -40, "bcs", "bcs"),
)}

# process alone, at the supply and temperature a row asks for
PROCESS = {"tt": CORNERS["tt"], "ss": CORNERS["ss_hot"], "ff": CORNERS["ff_cold"]}

