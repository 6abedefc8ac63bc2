"""Block fits without mismatch, made once per corner and signoff run and shared by the benches."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_blocks  # noqa: E402
from column_run import BenchError  # noqa: E402
from pigsac.model import ideal_parameters  # noqa: E402

HEADER = """* typ sample {seed}
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.option seed={seed} method=gear
.temp 27
"""


def twin_run(monkeypatch, tmp_path, seed, header=HEADER, netlist="cells"):
    (tmp_path / f"header_{seed}.spice").write_text(header.format(seed=seed))
    (tmp_path / "cells.spice").write_text(netlist)
    for name, value in (("SIGNOFF_HEADER", str(tmp_path / f"header_{seed}.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    return model_blocks.nominal_parameters()


@pytest.fixture
def fits(monkeypatch, tmp_path):
    """Stub block fit that records the headers it was given."""
    seen = []

    def fit(tag, header, netlist):
        seen.append(header)
        return ideal_parameters(), 1e-4 * len(seen)
    monkeypatch.setattr(model_blocks, "FIT_STORE", tmp_path / "store")
    monkeypatch.setattr(model_blocks, "block_parameters", fit)
    return seen


def test_seeds_share_one_fit(monkeypatch, tmp_path, fits):
    first = twin_run(monkeypatch, tmp_path, 1)
    second = twin_run(monkeypatch, tmp_path, 2)
    assert len(fits) == 1 and second == first
    # the fit saw the header without the mismatch sections
    assert "mos_tt\n" in fits[0] and "_mismatch" not in fits[0]


def test_other_corner_or_netlist_fits_again(monkeypatch, tmp_path, fits):
    twin_run(monkeypatch, tmp_path, 1)
    twin_run(monkeypatch, tmp_path, 1, header=HEADER.replace("mos_tt", "mos_ss"))
    twin_run(monkeypatch, tmp_path, 1, netlist="cells with a forced follower")
    assert len(fits) == 3


def test_seedless_keeps_other_options():
    assert model_blocks.seedless(HEADER.format(seed=7)) == model_blocks.seedless(HEADER.format(seed=31))
    assert "method=gear" in model_blocks.seedless(HEADER.format(seed=7))
    assert "typ sample" not in model_blocks.seedless(HEADER.format(seed=7))


@pytest.mark.parametrize("content", [b"", b"not a pickle", b"\x80\x04N."])
def test_garbled_store_fails(monkeypatch, tmp_path, fits, content):
    twin_run(monkeypatch, tmp_path, 1)
    for store in (tmp_path / "store").glob("blocks_*.pickle"):
        store.write_bytes(content)
    with pytest.raises(BenchError):
        twin_run(monkeypatch, tmp_path, 2)


def test_store_sits_above_the_bench_folders(monkeypatch, tmp_path):
    """Without a set store, the fit is kept two levels above the run folder, in the folder that signoff empties."""
    monkeypatch.setattr(model_blocks, "block_parameters", lambda tag, header, netlist: (ideal_parameters(), 0.0))
    seed_folder = tmp_path / "spec" / "model" / "typ_sample_1"
    seed_folder.mkdir(parents=True)
    (tmp_path / "h.spice").write_text(HEADER.format(seed=1))
    (tmp_path / "n.spice").write_text("cells")
    for name, value in (("SIGNOFF_HEADER", str(tmp_path / "h.spice")), ("SIGNOFF_NETLIST", str(tmp_path / "n.spice")),
                        ("SIGNOFF_DIR", str(seed_folder)), ("SIGNOFF_VDDD", "1.2")):
        monkeypatch.setenv(name, value)
    model_blocks.nominal_parameters()
    assert len(list((tmp_path / "spec").glob("blocks_*.pickle"))) == 1


def corner_run(monkeypatch, tmp_path, header, netlist):
    (tmp_path / "corner.spice").write_text(header)
    (tmp_path / "corner_cells.spice").write_text(netlist)
    for name, value in (("SIGNOFF_HEADER", str(tmp_path / "corner.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "corner_cells.spice")), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    return model_blocks.corner_parameters()


def test_corner_bench_shares_the_twin(monkeypatch, tmp_path, fits):
    """A bench at the corner without mismatch (inl, sweep) reads the model's twin; its own cell comment is no matter."""
    twin = twin_run(monkeypatch, tmp_path, 1, netlist="* The cells of bench model\ncells")
    corner = HEADER.replace("_mismatch", "").replace("typ sample {seed}", "typ").format(seed=1)
    assert corner_run(monkeypatch, tmp_path, corner, "* The cells of bench inl\ncells") == twin
    assert len(fits) == 1


def test_seeded_corner_fits_its_own(monkeypatch, tmp_path, fits):
    """A header with mismatch sections never takes a stored fit, since its seed draws its own devices."""
    corner_run(monkeypatch, tmp_path, HEADER.format(seed=1), "cells")
    corner_run(monkeypatch, tmp_path, HEADER.format(seed=2), "cells")
    assert len(fits) == 2 and not list((tmp_path / "store").glob("blocks_*.pickle"))
    with pytest.raises(BenchError):
        model_blocks.stored_parameters("seed", HEADER.format(seed=1), "cells")


def test_busy_twin_is_left_to_its_fitter(monkeypatch, tmp_path, fits):
    """Without waiting, a seed gets None while another run holds the lock, and the fit once it is free."""
    import fcntl

    twin_run(monkeypatch, tmp_path, 1)
    (lock_path,) = (tmp_path / "store").glob("blocks_*.lock")
    with open(lock_path, "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        assert model_blocks.nominal_parameters(wait=False) is None
    found = model_blocks.nominal_parameters(wait=False)
    assert found is not None and found == twin_run(monkeypatch, tmp_path, 2)
    assert len(fits) == 1


def test_seedless_netlist_drops_only_comments():
    assert model_blocks.fit_key("h", "* The cells of bench inl\ncells", "27") == \
        model_blocks.fit_key("h", "* The cells of bench model\ncells", "27")
    assert model_blocks.fit_key("h", "cells", "27") != model_blocks.fit_key("h", "other cells", "27")
