import pytest

from avers import kit


# PROCESSES

def test_shipped_processes_of_this_kit():
    assert kit.shipped_processes() == ["ff", "ss", "tt"]


def test_process_without_a_shipped_corner():
    with pytest.raises(kit.KitError, match="process 'nokit' has no shipped corner in the kit; choose one of ff, ss, tt"):
        kit.parse_at("1.8V,25C", "nokit")

