"""Release list, and the wrapper subcircuits that put our cards in place of the kit's devices."""

import hashlib
import shutil
from pathlib import Path

import numpy as np
import pytest

import listed

from muster_card import kits, ngspice
from muster_card.cells import wrapper

CASES = Path(__file__).parent / "cases"
CARDS = {"nfet_01v8": ("sky130_fd_pr__nfet_01v8", CASES / "card_nmos.lib"),
         "pfet_01v8_hvt": ("sky130_fd_pr__pfet_01v8_hvt", CASES / "card_pmos.lib")}


def release_list(folder, cards=CARDS, released=True, digest=None, kit="sky130"):
    lines = [f'kit = "{kit}"']
    for family, (device, path) in cards.items():
        value = digest or hashlib.sha256(Path(path).read_bytes()).hexdigest()
        lines += [f"[family.{family}]", f'device = "{device}"', f'card = "{path}"', f'sha256 = "{value}"',
                  f"released = {'true' if released else 'false'}"]
    path = Path(folder) / "release.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_released_cards_are_read_with_their_models(tmp_path):
    cards = wrapper.cards_for("sky130", ["nfet_01v8", "pfet_01v8_hvt"], release_list(tmp_path))
    assert cards["nfet_01v8"].model == "testn" and cards["nfet_01v8"].kind == "nmos"
    assert cards["pfet_01v8_hvt"].model == "testp" and cards["pfet_01v8_hvt"].kind == "pmos"


def test_unreleased_family_is_refused(tmp_path):
    with pytest.raises(wrapper.ReleaseError, match="not released"):
        wrapper.cards_for("sky130", ["nfet_01v8"], release_list(tmp_path, released=False))


def test_card_whose_hash_differs_is_refused(tmp_path):
    with pytest.raises(wrapper.ReleaseError, match="SHA-256"):
        wrapper.cards_for("sky130", ["nfet_01v8"], release_list(tmp_path, digest="0" * 64))


def test_edited_card_is_refused(tmp_path):
    copy = tmp_path / "card_nmos.lib"
    shutil.copy(CASES / "card_nmos.lib", copy)
    release = release_list(tmp_path, {"nfet_01v8": ("sky130_fd_pr__nfet_01v8", copy)})
    copy.write_text(copy.read_text().replace("vth0=0.42", "vth0=0.43"))
    with pytest.raises(wrapper.ReleaseError, match="SHA-256"):
        wrapper.cards_for("sky130", ["nfet_01v8"], release)


def test_missing_release_list_and_wrong_kit_are_refused(tmp_path):
    with pytest.raises(wrapper.ReleaseError, match="missing"):
        wrapper.cards_for("sky130", ["nfet_01v8"], tmp_path / "none.toml")
    with pytest.raises(wrapper.ReleaseError, match="nokit"):
        wrapper.cards_for("sky130", ["nfet_01v8"], release_list(tmp_path, kit="nokit"))


def test_card_of_the_wrong_polarity_is_refused(tmp_path):
    swapped = {"nfet_01v8": ("sky130_fd_pr__nfet_01v8", CASES / "card_pmos.lib")}
    with pytest.raises(wrapper.ReleaseError, match="pmos"):
        wrapper.cards_for("sky130", ["nfet_01v8"], release_list(tmp_path, swapped))


def _card_deck_lines(cards):
    return wrapper.card_lines("sky130", cards)


@pytest.mark.ngspice
@pytest.mark.kit
def test_wrapped_card_carries_the_current_of_a_bare_card_instance(tmp_path):
    """The wrapper runs under the kit's scale of 1e-6; the bare instance runs in metres in a deck of its own."""
    cards = wrapper.cards_for("sky130", ["nfet_01v8", "pfet_01v8_hvt"], release_list(tmp_path))
    biases = [(1.8, 1.8), (0.9, 1.8), (1.8, 0.1), (0.6, 0.9)]
    currents = {}
    for kind, sign, family, width in (("n", 1, "nfet_01v8", 0.65), ("p", -1, "pfet_01v8_hvt", 1.0)):
        card = cards[family]
        wrapped = [f"* wrapped {kind}", _card_deck_lines(cards)]
        bare = [f"* bare {kind}", f".include {card.path.resolve()}"]
        for k, (vgs, vds) in enumerate(biases):
            wrapped += [f"vd{k} d{k} 0 {sign * vds}", f"vg{k} g{k} 0 {sign * vgs}",
                        f"x{k} d{k} g{k} 0 0 {card.device} w={width * 1e6:g}u l=150000u"]
            bare += [f"vd{k} d{k} 0 {sign * vds}", f"vg{k} g{k} 0 {sign * vgs}",
                     f"m{k} d{k} g{k} 0 0 {card.model} w={width}u l=0.15u pd={width}u ps={width}u"]
        for name, lines in (("wrapped", wrapped), ("bare", bare)):
            result = ngspice.run_deck("\n".join(lines + [".temp 25", ".op", ".end"]) + "\n",
                                      name=f"cells-{name}-{kind}", kit="sky130", build=tmp_path)
            plot = result.plot("Operating Point")
            currents[name, kind] = np.array([plot[f"i(vd{k})"][0] for k in range(len(biases))])
        assert np.all(np.abs(currents["bare", kind]) > 1e-7)
        assert currents["wrapped", kind] == pytest.approx(currents["bare", kind], rel=1e-9, abs=0)


@pytest.mark.ngspice
@pytest.mark.kit
def test_fitted_card_capbd_follows_the_kit():
    """capbd of the fitted NMOS card at the cell size with pd = w, against the kit's BSIM4 instance.

    At 0.5 fF of load the 0.155 fF junction moves the inv_4 rise delay by 2.5 ps, so we hold the
    card to 10%, which moves that delay by a quarter of a picosecond. The fitted card is judged
    whether or not it is released.
    """
    card = wrapper.read_card("nfet_01v8", "sky130_fd_pr__nfet_01v8", Path("build/cards/sky130/nfet_01v8.lib"))
    volts = (0.0, 0.9, 1.8)
    values = {}
    for model, head, instance in (("card", _card_deck_lines({"nfet_01v8": card}), "m.x{k}.m0"),
                                  ("kit", "\n".join(kits.get("sky130").model_lines("tt")), "m.x{k}.msky130_fd_pr__nfet_01v8")):
        lines = [f"* capbd of nfet_01v8, {model}", head, ".temp 25"]
        saves = []
        for k, drain in enumerate(volts):
            lines += [f"vd{k} d{k} 0 {drain}", f"x{k} d{k} 0 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u"]
            saves.append(f"@{instance.format(k=k)}[capbd]")
        lines += [".save " + " ".join(saves), ".op", ".end"]
        result = ngspice.run_deck("\n".join(lines) + "\n", name=f"cells-capbd-{model}", kit="sky130")
        plot = result.plot("Operating Point")
        values[model] = np.array([plot[name][0] for name in saves])
    assert values["kit"][0] == pytest.approx(0.155e-15, rel=0.02, abs=0)
    worst = float(np.max(np.abs(values["card"] / values["kit"] - 1)))
    listed.judge("muster:miss:capbd-nfet_01v8", worst <= 0.10,
                 f"the fitted card's capbd is {worst:.1%} from the kit's at worst over 0, 0.9 and 1.8 V")


SG13G2_CARDS = {"lv_nmos": ("sg13_lv_nmos", CASES / "card_nmos.lib"), "lv_pmos": ("sg13_lv_pmos", CASES / "card_pmos.lib")}


def _sg13g2_cards():
    return {family: wrapper.read_card(family, device, path) for family, (device, path) in SG13G2_CARDS.items()}


def test_sg13g2_card_lines_keep_metres_and_the_kit_device_parameters():
    lines = wrapper.card_lines("sg13g2", _sg13g2_cards())
    assert ".option scale" not in lines
    assert ".subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1 ad=0 as=0 pd=0 ps=0" in lines
    assert ".subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1 ad=0 as=0 pd=0 ps=0" in lines
    with pytest.raises(wrapper.ReleaseError, match="nokit"):
        wrapper.card_lines("nokit", _sg13g2_cards())


@pytest.mark.ngspice
@pytest.mark.kit
def test_sg13g2_wrapped_card_carries_the_current_of_a_bare_card_instance(tmp_path):
    """Both in metres; the cell's areas and perimeters reach the BSIM3 instance whole, and two
    fingers carry what two parallel devices do."""
    cards = _sg13g2_cards()
    biases = [(1.2, 1.2, 0.0), (0.6, 1.2, -1.2), (1.2, 0.05, 0.0), (0.0, 1.2, -1.2)]
    for kind, sign, family, width in (("n", 1, "lv_nmos", 0.74), ("p", -1, "lv_pmos", 1.12)):
        card = cards[family]
        area, perimeter = width * 0.34, 2 * (width + 0.34)
        geometry = f"l=0.13u ad={area:.6g}p as={area:.6g}p pd={perimeter:.6g}u ps={perimeter:.6g}u"
        # a two-finger device gives its total areas and perimeters
        fingers = f"l=0.13u ad={2 * area:.6g}p as={2 * area:.6g}p pd={2 * perimeter:.6g}u ps={2 * perimeter:.6g}u"
        wrapped = [f"* wrapped {kind}", wrapper.card_lines("sg13g2", cards)]
        bare = [f"* bare {kind}", f".include {card.path.resolve()}"]
        for k, (vgs, vds, vbs) in enumerate(biases):
            supplies = [f"vd{k} d{k} 0 {sign * vds}", f"vg{k} g{k} 0 {sign * vgs}", f"vb{k} b{k} 0 {sign * vbs}",
                        f"vf{k} f{k} 0 {sign * vds}"]
            wrapped += supplies + [f"x{k} d{k} g{k} 0 b{k} {card.device} w={width}u {geometry} ng=1 m=1",
                                   f"xf{k} f{k} g{k} 0 b{k} {card.device} w={2 * width}u {fingers} ng=2 m=1"]
            bare += supplies + [f"m{k} d{k} g{k} 0 b{k} {card.model} w={width}u {geometry}",
                                f"mf{k} f{k} g{k} 0 b{k} {card.model} w={width}u {geometry} m=2"]
        currents = {}
        for name, lines in (("wrapped", wrapped), ("bare", bare)):
            result = ngspice.run_deck("\n".join(lines + [".temp 25", ".op", ".end"]) + "\n",
                                      name=f"cells-{name}-{kind}", kit="sg13g2", build=tmp_path)
            plot = result.plot("Operating Point")
            currents[name] = np.array([plot[f"i({source}{k})"][0] for source in ("vd", "vb", "vf")
                                       for k in range(len(biases))])
        assert np.all(np.abs(currents["bare"]) > 1e-16)
        assert currents["wrapped"] == pytest.approx(currents["bare"], rel=1e-9, abs=0)


@pytest.mark.ngspice
@pytest.mark.kit
def test_sg13g2_measure_decks_give_the_card_the_kit_instances_junction_geometry(tmp_path):
    """The fit's C-V runs and the check's I-V runs of a card render the kit's decks with the
    card's lines; each BSIM3 instance must carry the PSP instance's ad, as, pd and ps."""
    from muster_card import devices, measure
    device_list = devices.load("sg13g2")
    cards = _sg13g2_cards()
    for family in device_list.families.values():
        card_lines = wrapper.card_lines("sg13g2", {family.name: cards[family.name]}).split("\n")
        kit_lines = device_list.model_lines()
        for render in (lambda lines: measure.render_iv(device_list, family, "train", lines, kit_instances=False),
                       lambda lines: measure.render_cv(device_list, family, lines)):
            card_deck, kit_deck = render(card_lines), render(kit_lines)
            assert [line for line in card_deck.splitlines() if line.startswith("x")] == \
                   [line for line in kit_deck.splitlines() if line.startswith("x")]

        points = [{"w": w, "l": l, "vg": 0.0, "vd": 0.0, "vb": 0.0, "drive": "d"}
                  for w, l in (family.large, (0.15, 0.13), (family.geometries[-1].w, family.geometries[-1].l))]
        values = {}
        for model, lines, path in (("card", card_lines, "m.x{k}.m0"),
                                   ("kit", kit_lines, measure.instance("sg13g2", "x{k}", family.device))):
            deck = measure.render_cv(device_list, family, lines, points)
            names = [f"@{path.format(k=k)}[{value}]" for k in range(len(points)) for value in ("ad", "as", "pd", "ps")]
            deck = deck.replace(".ac lin", ".save " + " ".join(names) + "\n.ac lin")
            plot = ngspice.run_deck(deck, f"cells-geometry-{model}", kit="sg13g2", build=tmp_path).plot("AC Analysis")
            values[model] = np.array([np.real(plot[f"v({name})" if f"v({name})" in plot.vectors else name][0])
                                      for name in names])
        assert values["card"] == pytest.approx(values["kit"], rel=1e-12, abs=0)
        assert values["kit"][0] == pytest.approx(family.large[0] * 0.34e-12, rel=1e-9, abs=0)
