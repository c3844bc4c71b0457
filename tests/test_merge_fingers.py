import pytest

from layout.merge_fingers import NetlistError, main, merge

HEADER = ".subckt cell a b g vdd vss\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_m():
    text = HEADER + "".join(
        f"X{k} a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u\n" for k in range(3)) + ".ends\n"
    merged, before, after = merge(text)
    assert (before, after) == (3, 1)
    (device,) = devices(merged)
    assert device[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert "m=3" in device and "w=5u" in device


def test_swapped_drain_and_source_still_merge():
    text = HEADER + ("X0 a g b vss sg13_lv_nmos w=5u l=1u\n"
                     "X1 b g a vss sg13_lv_nmos w=5u l=1u\n") + ".ends\n"
    merged, before, after = merge(text)
    assert (before, after) == (2, 1)
    assert "m=2" in devices(merged)[0]


@pytest.mark.parametrize("other", [
    "X1 a vdd b vss sg13_lv_nmos w=5u l=1u",    # other gate
    "X1 a g b vdd sg13_lv_nmos w=5u l=1u",      # other bulk
    "X1 a g b vss sg13_lv_pmos w=5u l=1u",      # other model
    "X1 a g b vss sg13_lv_nmos w=10u l=1u",     # twice as wide
    "X1 a g b vss sg13_lv_nmos w=5u l=2u",      # twice as long
    "X1 a g vdd vss sg13_lv_nmos w=5u l=1u",    # other source
])
def test_devices_that_differ_stay_apart(other):
    for order in ((0, 1), (1, 0)):
        lines = ["X0 a g b vss sg13_lv_nmos w=5u l=1u", other]
        text = HEADER + "\n".join(lines[k] for k in order) + "\n.ends\n"
        merged, before, after = merge(text)
        assert (before, after) == (2, 2)
        assert all("m=1" in device for device in devices(merged))


def test_junction_areas_are_averaged_so_the_total_holds():
    text = HEADER + ("X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=6u w=5u l=1u\n"
                     "X1 a g b vss sg13_lv_nmos ad=3p pd=6u as=1p ps=2u w=5u l=1u\n") + ".ends\n"
    (device,) = devices(merge(text)[0])
    fields = dict(field.split("=") for field in device[6:])
    assert float(fields["ad"]) == pytest.approx(2e-12)
    assert float(fields["as"]) == pytest.approx(2e-12)
    assert float(fields["pd"]) == pytest.approx(4e-6)
    assert float(fields["m"]) * float(fields["ad"]) == pytest.approx(4e-12)


def test_capacitors_and_resistors_pass_through():
    text = HEADER + ("X0 a g b vss sg13_lv_nmos w=5u l=1u\n"
                     "X1 a b vss rsil l=27.5u w=1u\n"
                     "Cw0 a b 8.1e-15\n") + ".ends\n"
    merged = merge(text)[0]
    assert "X1 a b vss rsil l=27.5u w=1u" in merged
    assert "Cw0 a b 8.1e-15" in merged


@pytest.mark.parametrize("text", [
    "X0 a g b vss sg13_lv_nmos w=5u l=1u\n",                             # no subcircuit
    HEADER + "X0 a g b vss sg13_lv_nmos w=5u\n.ends\n",                  # no length
    HEADER + "X0 a g b vss sg13_lv_nmos w=5q l=1u\n.ends\n",             # garbled width
    HEADER + "X0 a g sg13_lv_nmos w=5u l=1u\n.ends\n",                   # missing terminals
    HEADER + "X0 a g b vss sg13_lv_nmos w=5u l=1u m=2\n.ends\n",         # already multiplied
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_file_is_written_with_its_counts(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(HEADER + "X0 a g b vss sg13_lv_nmos w=5u l=1u\nX1 b g a vss sg13_lv_nmos w=5u l=1u\n.ends\n")
    target = tmp_path / "merged.spice"
    main(["merge_fingers.py", str(source), str(target)])
    text = target.read_text()
    assert text.startswith("* merged from cell.spice by layout/merge_fingers.py: 2 fingers, 1 devices")
    assert len(devices(text)) == 1
