import pytest

from meshsizer import kit, ngspice
from meshsizer.netlist import render


def bench(sizing_path, netlist_path, folder, edit=None):
    deck = folder / "ota_ac.sp"
    render.bench(
        "ota_ac", sizing_path, deck,
        standalone=True, models=kit.mos_lib("tt"), cell_netlist=netlist_path, temp=27, vdd=3.3,
    )
    text = deck.read_text()
    if edit:
        text = edit(text)
    return ngspice.figures(ngspice.run(text, folder, name="ota_ac"))


def test_operating_point_sits_at_vcm(sizing, sizing_path, netlist_path, tmp_path):
    figures = bench(sizing_path, netlist_path, tmp_path)
    assert abs(figures["vout_cm"] - sizing["bias"]["vcm_v"]) <= 0.05
    assert figures["gain_db"] >= 60
    assert figures["pm_deg"] > 45
    assert figures["ugf_hz"] > 1e6


def shift_cmfb(text):
    lines = [line + " - 0.06" if line.startswith("Bcmfb") else line for line in text.splitlines()]
    assert any(line.startswith("Bcmfb") for line in lines)
    return "\n".join(lines) + "\n"


def test_gain_is_withheld_when_output_common_mode_is_off(sizing_path, netlist_path, tmp_path):
    # 60 mV of error in the common-mode loop's reference moves the output common mode past 50 mV
    figures = bench(sizing_path, netlist_path, tmp_path, shift_cmfb)
    assert abs(figures["vout_cm"] - 1.5) > 0.05
    assert "gain_db" not in figures
    assert "gain_open" in figures


def plant_offset(volts):
    # source between the INP net and the OTA's own pin, inside the servo loop
    def edit(text):
        lines = text.splitlines()
        index = next((number for number, line in enumerate(lines) if line.startswith("Xdut vdd vss inp ")), None)
        assert index is not None, "no 'Xdut vdd vss inp ...' line to plant the offset at"
        lines[index] = lines[index].replace(" inp ", " inp_pin ", 1)
        lines.insert(index, f"Voffset inp_pin inp dc {volts}")
        return "\n".join(lines) + "\n"
    return edit


def test_servo_absorbs_input_offset(sizing_path, netlist_path, tmp_path):
    clean = bench(sizing_path, netlist_path, tmp_path / "clean")
    planted = bench(sizing_path, netlist_path, tmp_path / "planted", plant_offset(0.002))
    assert planted["vout_diff"] == pytest.approx(0.002, rel=0.05)
    assert planted["gain_db"] == pytest.approx(clean["gain_db"], abs=1.0)


def test_gain_is_withheld_when_differential_output_is_off(sizing_path, netlist_path, tmp_path):
    figures = bench(sizing_path, netlist_path, tmp_path, plant_offset(0.055))
    assert abs(figures["vout_diff"]) > 0.05
    assert "gain_db" not in figures
    assert "gain_open" in figures


def test_gain_is_given_just_inside_the_differential_limit(sizing_path, netlist_path, tmp_path):
    figures = bench(sizing_path, netlist_path, tmp_path, plant_offset(0.045))
    assert abs(figures["vout_diff"]) <= 0.05
    assert figures["gain_db"] >= 60
