"""fT of the tables against a small-signal run"""

import pytest

import sweep
import tables

LIMIT = 0.10
GM_ID = 15.0


@pytest.mark.ngspice
@pytest.mark.parametrize("device", tables.DEVICES)
def test_table_ft_agrees_with_small_signal_run(device, tmp_path):
    # take the row nearest gm/ID 15 /V above the plateau, so no interpolation enters
    table = tables.load_for(device, "tt", 1)
    gm_id = table.column("gm_id")
    start = tables.branch_start(table, "gm_id")
    index = min(range(start, len(gm_id)), key=lambda row: abs(gm_id[row] - GM_ID))
    vgs = table.column("vgs")[index]
    ft = table.column("ft")[index]
    cgg = table.column("cgg_w")[index] * sweep.WIDTH_UM * 1e-15

    measured = sweep.small_signal(device, "tt", 1, vgs, str(tmp_path))
    h21_error = measured["ft_h21"] / ft - 1
    admittance_error = measured["ft_admittance"] / ft - 1
    print(f"{device} tt l 1 um, vgs {vgs:.2f} V, gm/ID {gm_id[index]:.2f} /V: table fT {ft / 1e6:.1f} MHz, "
          f"|id/ig| = 1 at {measured['ft_h21'] / 1e6:.1f} MHz ({100 * h21_error:+.2f} %), "
          f"gm/(2 pi Cgg) from the admittances {measured['ft_admittance'] / 1e6:.1f} MHz ({100 * admittance_error:+.3f} %), "
          f"Cgg {1e15 * measured['cgg_ac']:.3f} fF against {1e15 * cgg:.3f} fF")
    assert abs(h21_error) <= LIMIT
    assert abs(admittance_error) <= LIMIT
