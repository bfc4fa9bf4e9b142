# SG13G2 device library access
import os
import site
from pathlib import Path

import klayout.db as db

from germix import netlist
from germix.layout import rules

TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def _kit_python():
    root = os.environ.get("KLAYOUT_PATH", "")
    for entry in root.split(os.pathsep):
        python = Path(entry) / "python"
        if (python / "sg13g2_pycell_lib").is_dir():
            return python
    raise KitError("KLAYOUT_PATH does not point at the ihp-sg13g2 KLayout folder "
                   "(no python/sg13g2_pycell_lib under it)")


def library():
    """The SG13_dev PCell library, registered on first use."""
    found = db.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if found is not None:
        return found

    # Register the kit's PCells the way its autorun macro does.  The standalone
    # klayout module runs no macros, so the kit's python folders go on the
    # import path here.
    python = _kit_python()
    site.addsitedir(str(python))
    site.addsitedir(str(python / "pycell4klayout-api" / "source" / "python"))
    import sg13g2_pycell_lib  # noqa: F401

    found = db.Library.library_by_name(LIBRARY, TECHNOLOGY)
    if found is None:
        raise KitError(f"the kit did not register the {LIBRARY} library")
    return found


def new_layout():
    library()
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = rules.um("database.unit")
    return layout


def um_text(value):
    """A PCell length parameter such as '2u', rounded as the netlister rounds it."""
    return netlist.um(value)


def pcell(layout, name, **params):
    """A variant cell of a kit PCell; parameters are strings such as '2u'."""
    lib = library()
    declaration = lib.layout().pcell_declaration(name)
    if declaration is None:
        raise KitError(f"{LIBRARY} has no PCell {name!r}")
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise KitError(f"{LIBRARY} could not build {name} with {params}")
    return cell
