import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_blocks  # noqa: E402

# output densities in V/rtHz of one device per block, with a component of each
DEVICES = {
    "rsrcp": 1e-9,
    "r.xdut.xr1ap.r1": 2e-9,
    "n.xdut.xa1.xcore.xfdb1.xinput_p.nsg13_hv_nmos": 3e-9,
    "n.xdut.xa2.xcore.xmirror.xsink_zp.nsg13_hv_nmos": 4e-9,
}
COMPONENTS = {
    "rsrcp_thermal": 1e-9,
    "r.xdut.xr1ap.r1_end 1 resistance thermal noise": 1.5e-9,
    "n.xdut.xa1.xcore.xfdb1.xinput_p.nsg13_hv_nmos_idid": 2.9e-9,
    "n.xdut.xa1.xcore.xfdb1.xinput_p.nsg13_hv_nmos_flicker": 0.5e-9,
}
# gain from the analysis's source to the output; the input is twice the source
SOURCE_GAIN = 4.0


def raw_text(vectors, points=1):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test noise", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "frequency" if index == 0 else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    lines.append(f" 0\t1.000000000000000e+06")
    for name in vectors:
        lines.append(f"\t{vectors[name]:.15e}")
    return "\n".join(lines) + "\n"


def vectors(devices=DEVICES, total=None):
    onoise = math.sqrt(sum(value * value for value in devices.values())) if total is None else total
    result = {"inoise_spectrum": onoise / SOURCE_GAIN, "onoise_spectrum": onoise}
    result.update({f"onoise_{name}": value for name, value in devices.items()})
    result.update({f"onoise_{name}": value for name, value in COMPONENTS.items()})
    return result


def write(tmp_path, text):
    path = tmp_path / "noise_devices.raw"
    path.write_text(text)
    return path


def test_known_blocks_referred_to_the_differential_input(tmp_path):
    path = write(tmp_path, raw_text(vectors()))
    blocks, total = noise_blocks.breakdown(noise_blocks.read_raw(path), 2)
    # the differential gain is SOURCE_GAIN / 2 = 2
    assert blocks == pytest.approx({"source": 0.5, "sallen_key_r": 1.0, "fdb_in1": 1.5,
                                    "xzmirror2": 2.0})
    assert total == pytest.approx(math.sqrt(0.25 + 1 + 2.25 + 4))


def test_input_scale_moves_every_block(tmp_path):
    path = write(tmp_path, raw_text(vectors()))
    blocks, _ = noise_blocks.breakdown(noise_blocks.read_raw(path), 1)
    assert blocks["fdb_in1"] == pytest.approx(0.75)


def test_printed_figures(tmp_path, capsys):
    path = write(tmp_path, raw_text(vectors()))
    assert noise_blocks.main([str(path), "--input-scale", "2"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "noise_xzmirror2_nv = 2" in printed
    assert "noise_source_nv = 0.5" in printed
    assert printed[0] == "noise_xzmirror2_nv = 2"


def test_extracted_core_devices_count_as_core(tmp_path):
    renamed = {name.replace("xfdb1.xinput_p", "m1042"): value for name, value in vectors().items()}
    path = write(tmp_path, raw_text(renamed))
    blocks, _ = noise_blocks.breakdown(noise_blocks.read_raw(path), 2)
    assert blocks["core1"] == pytest.approx(1.5)


def test_device_of_no_block_fails(tmp_path):
    devices = dict(DEVICES, **{"n.xother.xm1.nsg13_hv_nmos": 1e-9})
    path = write(tmp_path, raw_text(vectors(devices)))
    assert noise_blocks.main([str(path), "--input-scale", "2"]) == 1


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_sum_off_the_total_fails(tmp_path, factor):
    total = math.sqrt(sum(value * value for value in DEVICES.values())) * factor
    path = write(tmp_path, raw_text(vectors(total=total)))
    assert noise_blocks.main([str(path), "--input-scale", "2"]) == 1


def test_without_device_vectors_fails(tmp_path):
    path = write(tmp_path, raw_text({"inoise_spectrum": 1e-9, "onoise_spectrum": 4e-9}))
    assert noise_blocks.main([str(path), "--input-scale", "2"]) == 1


def test_missing_file_fails(tmp_path):
    assert noise_blocks.main([str(tmp_path / "none.raw"), "--input-scale", "2"]) == 1


def test_truncated_file_fails(tmp_path):
    text = raw_text(vectors())
    path = write(tmp_path, text[: len(text) * 2 // 3])
    assert noise_blocks.main([str(path), "--input-scale", "2"]) == 1


def test_garbled_value_fails(tmp_path):
    text = raw_text(vectors()).replace("e-09", "e-O9", 1)
    path = write(tmp_path, text)
    assert noise_blocks.main([str(path), "--input-scale", "2"]) == 1


def test_not_a_raw_file_fails(tmp_path):
    path = write(tmp_path, "noise run failed\n")
    assert noise_blocks.main([str(path), "--input-scale", "2"]) == 1


def test_several_frequencies_fail(tmp_path):
    path = write(tmp_path, raw_text(vectors(), points=2))
    assert noise_blocks.main([str(path), "--input-scale", "2"]) == 1


def test_dir_from_environment(tmp_path, monkeypatch):
    write(tmp_path, raw_text(vectors()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_blocks.main(["--input-scale", "2"]) == 0
