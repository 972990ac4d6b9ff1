import klayout.db as db
import pytest

from mesabias.pictures import LONG, LOWEST, WIDTH, size


@pytest.mark.parametrize("width, height, expected", [
    (100.0, 100.0, (WIDTH, 770)),
    (313.6, 30.4, (LONG, LOWEST)),
    (88.0, 32.0, (WIDTH, 280)),
    (10.0, 40.0, (WIDTH, LONG)),
    (0.0, 10.0, (WIDTH, WIDTH)),
])
def test_picture_follows_the_cell_shape(width, height, expected):
    assert size(db.DBox(0, 0, width, height)) == expected
