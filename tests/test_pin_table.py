"""Pin table tests"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import pin_table  # noqa: E402

LEF = """MACRO tiny
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1890 ;
    PORT
      LAYER met2 ;
        RECT 0.500 0.000 0.800 0.640 ;
        RECT 0.520 0.640 0.780 0.700 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 0.400 4.000 ;
        RECT 3.600 0.000 4.000 4.000 ;
    END
  END VSS
END tiny
"""


def test_signal_and_ground_rows():
    assert pin_table.rows(LEF) == [
        ("A", "input", "met2", "0.650", "0.00 to 0.70", "0.30", "gate 0.1890"),
        ("VSS", "ground", "met4", "0.00 to 0.40, 3.60 to 4.00", "0 to 4.00", "0.40", "")]


def test_a_signal_pin_without_antenna_area_fails():
    with pytest.raises(ValueError, match="PIN A has no antenna area"):
        pin_table.rows(LEF.replace("    ANTENNAGATEAREA 0.1890 ;\n", ""))
