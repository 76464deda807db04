# Load index reach of the path drivers

import pytest

from grazespan import libparse
from grazespan.kit import Kit, root
from grazespan.liberty import CAP_SCALE, read_tables

KITS = ("sky130", "sg13g2")


def installed(kit, cell):
    return sorted((root() / "lib" / kit).glob(f"*/{cell}.lib"))


def receiver_capacitance(kit):
    """The receiver's largest rise or fall pin capacitance (F) over its installed corners."""
    receiver = Kit(kit).config["path_receiver"]
    values = []
    for path in installed(kit, receiver):
        for pin in libparse.read_library(path).find("cell").all("pin"):
            for name in ("rise_capacitance", "fall_capacitance"):
                if name in pin.attrs:
                    values.append(float(pin.attrs[name]) / CAP_SCALE)
    assert values, f"no installed library of {receiver} gives its pin capacitance"
    return max(values)


@pytest.mark.parametrize("kit", KITS)
def test_path_drivers_reach_the_largest_net_and_receiver(kit):
    config = Kit(kit).config
    reach = config["path_net_farads"] + receiver_capacitance(kit)
    print(f"indexes: {kit} path drivers must reach {reach * 1e15:.1f} fF")
    for driver in config["path_drivers"]:
        paths = installed(kit, driver)
        assert paths, f"{driver} is installed at no corner"
        for path in paths:
            for (_, _, _, _, _, name), (_, loads, _) in read_tables(path).items():
                # allow the four-digit rounding of the index
                assert loads[-1] >= reach * (1 - 1e-3), f"{path}: {name} ends at {loads[-1] * 1e15:.1f} fF"


def test_path_cell_outside_the_cell_list_fails(project):
    print("indexes: a path driver that is not a cell of the kit is refused")
    path = project / "kits" / "sg13g2.toml"
    path.write_text(path.read_text().replace('"sg13g2_nand3_1"]', '"nokit_nand3_1"]'))
    from grazespan.kit import KitError
    import os
    os.environ["GRAZE_ROOT"], saved = str(project), os.environ["GRAZE_ROOT"]
    try:
        with pytest.raises(KitError, match="nokit_nand3_1"):
            Kit("sg13g2")
    finally:
        os.environ["GRAZE_ROOT"] = saved
