"""Python BSIM3v3.3 against ngspice's own BSIM3 on the committed test cards."""


import numpy as np
import pytest

from muster_card import ngspice, raw
from muster_card.bsim3 import card, iv, params

from conftest import CASES

CARDS = {1: CASES / "card_nmos.lib", -1: CASES / "card_pmos.lib"}

CURRENT_RELATIVE = 1e-4
SUBTHRESHOLD_DECADES = 1e-3
VOLTAGE_RELATIVE = 1e-4
GMIN = 1e-12

# (w, l) in metres, and whether the instance gets drain and source junction areas
GEOMETRIES = (
    (1.0e-6, 0.15e-6, False),
    (0.36e-6, 1.0e-6, True),
    (10.0e-6, 10.0e-6, True),
)
JUNCTION_LENGTH = 0.48e-6

# NMOS terminal voltages (vd, vg, vs, vb); PMOS takes them negated
BIASES = (
    ("subthreshold", 0.05, 0.15, 0.0, 0.0),
    ("subthreshold", 1.8, 0.25, 0.0, 0.0),
    ("subthreshold", 1.8, 0.0, 0.0, -1.8),
    ("linear", 0.05, 1.8, 0.0, 0.0),
    ("linear", 0.1, 1.0, 0.0, 0.0),
    ("linear", 0.0, 1.0, 0.0, 0.0),
    ("saturation", 1.8, 1.0, 0.0, 0.0),
    ("saturation", 1.8, 1.8, 0.0, 0.0),
    ("saturation", 1.2, 0.7, 0.0, 0.0),
    ("body bias", 1.0, 1.2, 0.0, -1.0),
    ("body bias", 0.05, 0.9, 0.0, -1.8),
    ("body bias", 0.5, 0.8, 0.0, 0.3),
    ("swapped", -0.05, 1.2, 0.0, 0.0),
    ("swapped", 0.0, 1.8, 1.0, 0.0),
    ("swapped", 0.2, 1.5, 1.2, -0.5),
    ("junction", -0.6, 0.0, 0.0, 0.0),
    ("junction", -0.9, 0.0, 0.0, 0.0),
)
REGIONS = tuple(dict.fromkeys(region for region, *_ in BIASES))


def instances(polarity, geometries=GEOMETRIES):
    """One instance per geometry and bias, with terminal voltages in the device's sign."""
    rows = []
    for w, l, junctions in geometries:
        area = w * JUNCTION_LENGTH if junctions else 0.0
        perimeter = 2.0 * (w + JUNCTION_LENGTH) if junctions else 0.0
        for region, vd, vg, vs, vb in BIASES:
            rows.append(dict(region=region, w=w, l=l, vd=polarity * vd, vg=polarity * vg,
                             vs=polarity * vs, vb=polarity * vb, ad=area, as_=area,
                             pd=perimeter, ps=perimeter))
    return rows


def deck(polarity, rows, temp=25.0, path=None):
    path = path or CARDS[polarity]
    model = card.read_card(path)
    lines = [f"* BSIM3 agreement, {'nmos' if polarity > 0 else 'pmos'} at {temp} C",
             f".include {path}",
             f".temp {temp}",
             f".options gmin={GMIN}"]
    saves = []
    for index, row in enumerate(rows, start=1):
        # vm{index} carries the drain current from nd into the drain, so its current is positive into the drain
        lines += [
            f"vd{index} nd{index} 0 dc {row['vd']!r}",
            f"vm{index} nd{index} d{index} dc 0",
            f"vg{index} g{index} 0 dc {row['vg']!r}",
            f"vs{index} s{index} 0 dc {row['vs']!r}",
            f"vb{index} b{index} 0 dc {row['vb']!r}",
            f"m{index} d{index} g{index} s{index} b{index} {model.name} w={row['w']!r} l={row['l']!r}"
            f" ad={row['ad']!r} as={row['as_']!r} pd={row['pd']!r} ps={row['ps']!r}",
        ]
        saves += [f"vm{index}#branch", f"@m{index}[vth]", f"@m{index}[vdsat]"]
    for start in range(0, len(saves), 6):
        lines.append(".save " + " ".join(saves[start:start + 6]))
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def vector(plot, *names):
    for name in names:
        if name in plot.vectors:
            return float(plot.vectors[name][0])
    raise KeyError(f"operating point has none of {names}")


def simulate(polarity, build, temp=25.0, path=None, geometries=GEOMETRIES):
    rows = instances(polarity, geometries)
    result = ngspice.run_deck(deck(polarity, rows, temp, path), f"bsim3-{polarity:+d}-{temp:g}", build=build)
    assert "unrecognized parameter" not in result.log, result.log
    plot = raw.plot_named(result.plots, "Operating Point")
    for index, row in enumerate(rows, start=1):
        row["id"] = vector(plot, f"i(vm{index})", f"vm{index}#branch")
        row["vth"] = vector(plot, f"v(@m{index}[vth])", f"@m{index}[vth]")
        row["vdsat"] = vector(plot, f"v(@m{index}[vdsat])", f"@m{index}[vdsat]")
    return rows


def compare(rows, polarity, model=iv, temp=25.0, path=None):
    """Worst error per region: current (relative, or decades below threshold), vth and vdsat."""
    values = card.read_card(path or CARDS[polarity]).params
    columns = {key: np.array([row[key] for row in rows]) for key in
               ("w", "l", "vd", "vg", "vs", "vb", "ad", "as_", "pd", "ps", "id", "vth", "vdsat")}
    out = model.evaluate(values, polarity, columns["w"], columns["l"], columns["vd"], columns["vg"],
                         columns["vs"], columns["vb"], temp=temp, ad=columns["ad"], as_=columns["as_"],
                         pd=columns["pd"], ps=columns["ps"], gmin=GMIN)
    regions = np.array([row["region"] for row in rows])

    scale = np.maximum(np.abs(columns["id"]), 1e-18)
    current = np.abs(out.id - columns["id"]) / scale
    decades = np.abs(np.log10(np.abs(out.id) + 1e-30) - np.log10(np.abs(columns["id"]) + 1e-30))
    vth = np.abs(out.vth - columns["vth"]) / np.abs(columns["vth"])
    vdsat = np.abs(out.vdsat - columns["vdsat"]) / np.abs(columns["vdsat"])

    worst = {}
    for region in REGIONS:
        chosen = regions == region
        worst[region] = {
            "current": float(np.max(current[chosen])),
            "decades": float(np.max(decades[chosen])),
            "vth": float(np.max(vth[chosen])),
            "vdsat": float(np.max(vdsat[chosen])),
        }
    return worst, out


def failures(worst):
    found = []
    for region, errors in worst.items():
        if region == "subthreshold":
            if not errors["decades"] <= SUBTHRESHOLD_DECADES:
                found.append(f"{region} current off by {errors['decades']:.3g} decades")
        elif not errors["current"] <= CURRENT_RELATIVE:
            found.append(f"{region} current off by {errors['current']:.3g} relative")
        for quantity in ("vth", "vdsat"):
            if not errors[quantity] <= VOLTAGE_RELATIVE:
                found.append(f"{region} {quantity} off by {errors[quantity]:.3g} relative")
    return found


def report(polarity, worst):
    name = "nmos" if polarity > 0 else "pmos"
    for region, errors in worst.items():
        print(f"{name} {region:12s} current {errors['current']:.2e} decades {errors['decades']:.2e} "
              f"vth {errors['vth']:.2e} vdsat {errors['vdsat']:.2e}")


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", [1, -1], ids=["nmos", "pmos"])
def test_matches_ngspice(polarity, build):
    rows = simulate(polarity, build)
    worst, out = compare(rows, polarity)
    report(polarity, worst)
    assert not failures(worst), failures(worst)

    # the decks reach both modes and both signs of current
    assert out.reverse.any() and (~out.reverse).any()
    currents = np.array([row["id"] for row in rows])
    assert np.any(polarity * currents > 1e-5) and np.any(polarity * currents < -1e-5)


@pytest.mark.ngspice
def test_matches_ngspice_away_from_tnom(build):
    rows = simulate(1, build, temp=85.0)
    worst, _ = compare(rows, 1, temp=85.0)
    report(1, worst)
    assert not failures(worst), failures(worst)


def _rare_branches(folder):
    """The NMOS test card with the branches that the project's neutral values switch off."""
    values = dict(card.read_card(CARDS[1]).params)
    values.update(ngate=5.0e19, ijth=0.0, paramchk=1, a2=1.2, k2=-0.06, alpha0=1.0e-6, beta0=10.0,
                  cit=1.0e-4, cdscb=-1.0e-4, b0=1.0e-8, b1=1.0e-7, ll=1.0e-16, lw=2.0e-16, lln=1.1,
                  wl=-1.0e-15, ww=2.0e-15, wwn=1.05, xl=5.0e-9, xw=-1.0e-8, rsh=0.0)
    for name in ("lmin", "lmax", "wmin", "wmax", "tnom"):
        values.pop(name)
    return card.write_card(folder / "rare.lib", "testr", 1, values, lengths=(0.15e-6, 100e-6),
                           widths=(0.36e-6, 100e-6), tnom=25.0)


@pytest.mark.ngspice
def test_matches_ngspice_on_rarer_branches(build, tmp_path):
    """Poly depletion, paramchk clamps, ijth=0, substrate current, length and width offset terms."""
    path = _rare_branches(tmp_path)
    rows = simulate(1, build, path=path)
    worst, out = compare(rows, 1, path=path)
    report(1, worst)
    assert not failures(worst), failures(worst)
    assert np.any(out.isub > 1e-3 * np.abs(out.ids))


@pytest.mark.ngspice
def test_matches_ngspice_with_negative_pvag(build):
    """The lower branch of the Early voltage's gate factor, which only a negative PVAG reaches."""
    path = CASES / "card_nmos_negative_pvag.lib"
    rows = simulate(1, build, path=path)
    worst, out = compare(rows, 1, path=path)
    report(1, worst)
    assert not failures(worst), failures(worst)

    # the branch must carry current: saturated points on both sides of PVAG Vgsteff / EsatL = -0.9
    pvag = card.read_card(path).params["pvag"]
    gate_term = pvag * out.vgsteff * out.ueff / (2.0 * out.vsat_t * out.leff)
    vds = np.abs(np.array([row["vd"] - row["vs"] for row in rows]))
    saturated = vds - out.vdseff > 0.1
    assert np.any(saturated & (gate_term <= -0.9)), gate_term[saturated]
    assert np.any(saturated & (gate_term > -0.9)), gate_term[saturated]


@pytest.mark.ngspice
def test_vth_and_vdsat_in_device_frame(build):
    """ngspice reports vth and vdsat times the polarity, and for Vds < 0 those of the swapped device."""
    rows = simulate(-1, build)
    on = [row for row in rows if row["region"] == "saturation"]
    assert on and all(row["vth"] > 0.0 and row["vdsat"] > 0.0 for row in on)

    values = card.read_card(CARDS[-1]).params
    swapped = [row for row in rows if row["region"] == "swapped"]
    assert swapped
    for row in swapped:
        mirrored = iv.evaluate(values, -1, row["w"], row["l"], row["vs"], row["vg"], row["vd"], row["vb"],
                               ad=row["as_"], as_=row["ad"], pd=row["ps"], ps=row["pd"], gmin=GMIN)
        assert not mirrored.reverse
        assert abs(mirrored.vth - row["vth"]) <= VOLTAGE_RELATIVE * abs(row["vth"])
        assert abs(mirrored.vdsat - row["vdsat"]) <= VOLTAGE_RELATIVE * abs(row["vdsat"])


def test_compare_flags_each_limit():
    """failures() picks out a region just past each limit, in either quantity."""
    clean = {region: {"current": 0.0, "decades": 0.0, "vth": 0.0, "vdsat": 0.0} for region in REGIONS}
    assert failures(clean) == []
    for region in REGIONS:
        for quantity, limit in (("current", CURRENT_RELATIVE), ("decades", SUBTHRESHOLD_DECADES),
                                ("vth", VOLTAGE_RELATIVE), ("vdsat", VOLTAGE_RELATIVE)):
            worst = {name: dict(errors) for name, errors in clean.items()}
            worst[region][quantity] = limit * 1.01
            applies = quantity in ("vth", "vdsat") or \
                (quantity == "decades") == (region == "subthreshold")
            assert bool(failures(worst)) == applies, (region, quantity)
            worst[region][quantity] = limit * 0.99
            assert failures(worst) == []
    worst = {name: dict(errors) for name, errors in clean.items()}
    worst["saturation"]["current"] = float("nan")
    assert failures(worst)


# evaluate() without ngspice

def _nmos():
    return card.read_card(CARDS[1]).params


def test_broadcasts_over_bias_and_geometry():
    values = _nmos()
    w = np.array([0.36e-6, 1e-6, 10e-6])[:, None, None]
    vg = np.linspace(0.0, 1.8, 5)[None, :, None]
    vd = np.array([-0.5, 0.0, 0.05, 1.8])[None, None, :]
    out = iv.evaluate(values, 1, w, 0.15e-6, vd, vg, 0.0, 0.0)
    assert out.id.shape == out.ids.shape == out.vth.shape == (3, 5, 4)
    single = iv.evaluate(values, 1, 1e-6, 0.15e-6, 1.8, 1.8, 0.0, 0.0)
    assert out.id[1, 4, 3] == single.id
    assert np.all(np.isfinite(out.id))


def test_geometry_and_zero_bias_resistance():
    values = _nmos()
    leff, weff = iv.geometry(values, 1e-6, 0.15e-6)
    assert leff == pytest.approx(0.15e-6 - 2 * values["lint"], rel=1e-12, abs=0)
    assert weff == pytest.approx(1e-6 - 2 * values["wint"], rel=1e-12, abs=0)
    assert iv.rds_zero_bias(values, 1e-6, 0.15e-6) == pytest.approx(values["rdsw"] / (weff * 1e6), rel=1e-12)


def test_u0_in_cm2_gives_the_same_current():
    values = _nmos()
    metric = iv.evaluate(values, 1, 1e-6, 1e-6, 1.0, 1.2, 0.0, 0.0).id
    legacy = iv.evaluate(dict(values, u0=values["u0"] * 1e4), 1, 1e-6, 1e-6, 1.0, 1.2, 0.0, 0.0).id
    assert legacy == pytest.approx(metric, rel=1e-12, abs=0)


def test_refuses_what_it_does_not_model():
    values = _nmos()
    with pytest.raises(ValueError, match="k3b"):
        iv.evaluate({k: v for k, v in values.items() if k != "k3b"}, 1, 1e-6, 1e-6, 1, 1, 0, 0)
    with pytest.raises(ValueError, match="mobmod"):
        iv.evaluate(dict(values, mobmod=2), 1, 1e-6, 1e-6, 1, 1, 0, 0)
    with pytest.raises(ValueError, match="polarity"):
        iv.evaluate(values, 0, 1e-6, 1e-6, 1, 1, 0, 0)
    iv.evaluate(dict(values, lvth0=0.0, lint=values["lint"]), 1, 1e-6, 1e-6, 1, 1, 0, 0)


def test_refuses_terms_it_cannot_bin():
    values = _nmos()
    for binunit in (0, 2):
        with pytest.raises(ValueError, match=f"binunit={binunit}"):
            iv.evaluate(dict(values, lvth0=1e-3, binunit=binunit), 1, 1e-6, 1e-6, 1, 1, 0, 0)
    with pytest.raises(ValueError, match="wk1.*no binunit"):
        iv.evaluate({key: value for key, value in dict(values, wk1=1e-3).items() if key != "binunit"},
                    1, 1e-6, 1e-6, 1, 1, 0, 0)
    with pytest.raises(ValueError, match="lvtho"):
        iv.evaluate(dict(values, lvtho=1e-3), 1, 1e-6, 1e-6, 1, 1, 0, 0)
    with pytest.raises(ValueError, match="binunit=0"):
        iv.size_quantities(dict(values, pu0=1e-4, binunit=0), 1e-6, 1e-6)
    # a binunit other than 1 is no matter without terms
    iv.evaluate(dict(values, binunit=0, lvth0=0.0), 1, 1e-6, 1e-6, 1, 1, 0, 0)


@pytest.mark.kit
@pytest.mark.ngspice
@pytest.mark.parametrize("kit, name, polarity", [("sky130", "nfet_01v8", 1), ("sky130", "pfet_01v8_hvt", -1),
                                                 ("sky130", "pfet_01v8", -1), ("sg13g2", "lv_nmos", 1),
                                                 ("sg13g2", "lv_pmos", -1)])
def test_matches_ngspice_on_the_fitted_cards(kit, name, polarity, build):
    """The cards that 'muster-card fit KIT' wrote, at the corners and the middle of their fitted range,
    because the geometry terms hold only inside it."""
    path = ngspice.BUILD.resolve() / "cards" / kit / f"{name}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'muster-card fit {kit}' first")
    fitted = card.read_card(path).params
    middle_w, middle_l = float(np.sqrt(fitted["wmin"] * fitted["wmax"])), float(np.sqrt(fitted["lmin"] * fitted["lmax"]))
    geometries = ((middle_w, fitted["lmin"], False), (fitted["wmin"], middle_l, True),
                  (fitted["wmax"], fitted["lmax"], True))
    rows = simulate(polarity, build, path=path, geometries=geometries)
    worst, _ = compare(rows, polarity, path=path)
    report(polarity, worst)
    assert not failures(worst)


# L, W and P terms

def _by_hand(values, w, l):
    """values with every binned parameter set to its effective value at one size, and no terms."""
    leff, weff = iv.geometry(values, w, l)
    result = {key: value for key, value in values.items()
              if not (key[:1] in "lwp" and key[1:] in iv.BINNED_NAMES)}
    for name in iv.DC_BINNED & set(result):
        result[name] = (values[name] + values.get("l" + name, 0.0) * (1e-6 / leff)
                        + values.get("w" + name, 0.0) * (1e-6 / weff)
                        + values.get("p" + name, 0.0) * (1e-12 / (leff * weff)))
    return result


def _every_term(values):
    """values with L, W and P terms on every binned name that the DC current reads, each term moving
    its parameter by at most 6%, 4% and 2% over GEOMETRIES, with alternating signs. NGATE's and
    PSCBE2's L terms take them past the ends of their branches at the 0.15 um device."""
    values = dict(values, alpha1=5.0, kt1l=1.0e-9, prt=50.0, a2=1.0)
    leff, weff = iv.geometry(values, np.array([w for w, _, _ in GEOMETRIES]),
                             np.array([l for _, l, _ in GEOMETRIES]))
    largest_l, largest_w, largest_lw = np.max(1e-6 / leff), np.max(1e-6 / weff), np.max(1e-12 / (leff * weff))
    for index, name in enumerate(sorted(iv.DC_BINNED - {"vfb"})):
        sign = 1.0 if index % 2 == 0 else -1.0
        values["l" + name] = sign * 0.06 * values[name] / largest_l
        values["w" + name] = -sign * 0.04 * values[name] / largest_w
        values["p" + name] = sign * 0.02 * values[name] / largest_lw
    for name, end in (("ngate", 5.0e17), ("pscbe2", -0.5 * values["pscbe2"])):
        values.update({"l" + name: (end - values[name]) / largest_l, "w" + name: 0.0, "p" + name: 0.0})
    return values


def test_lvth0_raises_a_short_threshold_by_its_term():
    """At zero body bias and low Vds, LVTH0 moves Vth by LVTH0 x 1e-6/Leff, exactly as the plain card
    with VTH0 moved by hand, so more at 0.15 um than at 2 um."""
    values = _nmos()
    lvth0 = 0.005
    moved = {}
    for length in (0.15e-6, 2.0e-6):
        leff, _ = iv.geometry(values, 1e-6, length)
        shift = lvth0 * (1e-6 / leff)
        plain = iv.evaluate(values, 1, 1e-6, length, 0.05, 1.2, 0.0, 0.0)
        termed = iv.evaluate(dict(values, lvth0=lvth0), 1, 1e-6, length, 0.05, 1.2, 0.0, 0.0)
        by_hand = iv.evaluate(dict(values, vth0=values["vth0"] + shift), 1, 1e-6, length, 0.05, 1.2, 0.0, 0.0)
        assert termed.vth == by_hand.vth and termed.id == by_hand.id
        # tolerance: a few ulp of Vth (0.4 V) against shifts of 2.5 mV and more
        assert termed.vth - plain.vth == pytest.approx(shift, rel=1e-12, abs=0)
        assert termed.id < plain.id
        moved[length] = float(termed.vth - plain.vth)
    assert moved[0.15e-6] > 10.0 * moved[2.0e-6] > 0.0


def test_every_term_acts_as_its_value_set_by_hand():
    """Each size of an array gets its own effective values, as the plain card with them set by hand,
    the branches of NGATE, PSCBE2 and the A2 clamp taken per point among them."""
    values = _every_term(dict(_nmos(), ngate=5.0e19, paramchk=1, alpha0=1.0e-6, beta0=10.0))
    w = np.array([w for w, _, _ in GEOMETRIES])[:, None]
    l = np.array([l for _, l, _ in GEOMETRIES])[:, None]
    vd = np.array([0.05, 1.8, -0.3, 1.2])[None, :]
    vg = np.array([1.8, 0.3, 1.0, 0.9])[None, :]
    vb = np.array([0.0, -1.0, -0.5, 0.3])[None, :]
    together = iv.evaluate(values, 1, w, l, vd, vg, 0.0, vb, temp=60.0)
    for row in range(w.shape[0]):
        by_hand = iv.evaluate(_by_hand(values, w[row, 0], l[row, 0]), 1, w[row, 0], l[row, 0], vd[0], vg[0], 0.0,
                              vb[0], temp=60.0)
        assert np.array_equal(together.id[row], by_hand.id)
        assert np.array_equal(together.vth[row], by_hand.vth)
        assert np.array_equal(together.vdsat[row], by_hand.vdsat)
    ngate = _by_hand(values, w[0, 0], l[0, 0])["ngate"], _by_hand(values, w[2, 0], l[2, 0])["ngate"]
    assert ngate[0] < 1e18 < ngate[1]
    pscbe2 = _by_hand(values, w[0, 0], l[0, 0])["pscbe2"], _by_hand(values, w[2, 0], l[2, 0])["pscbe2"]
    assert pscbe2[0] < 0.0 < pscbe2[1]


def test_u0_in_cm2_is_converted_after_binning():
    values = _nmos()
    leff, _ = iv.geometry(values, 1e-6, 0.15e-6)
    termed = iv.evaluate(dict(values, u0=380.0, lu0=10.0), 1, 1e-6, 0.15e-6, 1.0, 1.2, 0.0, 0.0)
    by_hand = iv.evaluate(dict(values, u0=380.0 + 10.0 * (1e-6 / leff)), 1, 1e-6, 0.15e-6, 1.0, 1.2, 0.0, 0.0)
    assert termed.id == by_hand.id


def test_terms_of_zero_change_nothing():
    values = _nmos()
    assert all(values[name] == 0.0 for name in params.TERM_NAMES)
    bare = {key: value for key, value in values.items() if key not in params.TERM_NAMES}
    vg = np.linspace(0.0, 1.8, 7)
    for w, l, _ in GEOMETRIES:
        assert np.array_equal(iv.evaluate(values, 1, w, l, 1.2, vg, 0.0, -0.5).id,
                              iv.evaluate(bare, 1, w, l, 1.2, vg, 0.0, -0.5).id)


@pytest.mark.parametrize("name", ["lcf", "wclc", "pnoff", "lnsub", "wgamma1", "pgamma2", "lvbx", "wxt", "lvfb"])
def test_terms_the_dc_current_does_not_read_change_nothing(name):
    """Charge terms, and NSUB, GAMMA1, GAMMA2, VBX and XT, which ngspice ignores when K1 and K2 are
    given; VFB's terms count only on a card that gives VFB."""
    values = _nmos()
    plain = iv.evaluate(values, 1, 1e-6, 0.15e-6, 1.2, 0.9, 0.0, -0.5)
    termed = iv.evaluate(dict(values, **{name: 0.1}), 1, 1e-6, 0.15e-6, 1.2, 0.9, 0.0, -0.5)
    assert termed.id == plain.id


def test_vfb_terms_move_poly_depletion_where_the_card_gives_vfb():
    values = dict(_nmos(), ngate=2.0e19, vfb=-0.9)
    leff, _ = iv.geometry(values, 1e-6, 0.15e-6)
    termed = iv.evaluate(dict(values, lvfb=0.05), 1, 1e-6, 0.15e-6, 0.05, 1.8, 0.0, 0.0)
    by_hand = iv.evaluate(dict(values, vfb=-0.9 + 0.05 * (1e-6 / leff)), 1, 1e-6, 0.15e-6, 0.05, 1.8, 0.0, 0.0)
    plain = iv.evaluate(values, 1, 1e-6, 0.15e-6, 0.05, 1.8, 0.0, 0.0)
    assert termed.id == by_hand.id != plain.id


def test_size_quantities_take_the_terms():
    values = dict(_nmos(), prwg=0.15)
    w, l = np.array([0.42e-6, 5e-6]), np.array([0.15e-6, 2e-6])
    leff, weff = iv.geometry(values, w, l)
    termed = dict(values, lvsat=2000.0, wrdsw=-20.0, pwr=0.01, ldwg=1e-10, wprwg=0.01)
    plain = iv.size_quantities(values, w, l, vgsteff=0.5)
    found = iv.size_quantities(termed, w, l, vgsteff=0.5)
    by_hand = [iv.size_quantities(_by_hand(termed, w[index], l[index]), w[index], l[index], vgsteff=0.5)
               for index in range(2)]
    for quantity in ("vsat", "rds", "weff_bias"):
        assert np.array_equal(found[quantity], [by_hand[0][quantity], by_hand[1][quantity]]), quantity
        assert np.all(found[quantity] != plain[quantity]), quantity
    assert found["vsat"] == pytest.approx(values["vsat"] + 2000.0 * (1e-6 / leff), rel=1e-15, abs=0)
    assert found["leff"] == pytest.approx(leff, rel=1e-15, abs=0)


@pytest.mark.ngspice
@pytest.mark.parametrize("temp", [25.0, 85.0])
def test_matches_ngspice_with_terms_on_every_binned_name(build, tmp_path, temp):
    """L, W and P terms on every name that the DC current reads, on the card of the rarer branches."""
    base = card.read_card(_rare_branches(tmp_path)).params
    values = {key: value for key, value in _every_term(base).items()
              if key not in ("lmin", "lmax", "wmin", "wmax", "tnom")}
    path = card.write_card(tmp_path / "every.lib", "teste", 1, values, lengths=(0.15e-6, 100e-6),
                           widths=(0.36e-6, 100e-6), tnom=25.0)
    written = card.read_card(path).params
    assert all(written["l" + name] != 0.0 for name in iv.DC_BINNED - {"vfb"})
    rows = simulate(1, build, temp=temp, path=path)
    worst, _ = compare(rows, 1, temp=temp, path=path)
    report(1, worst)
    assert not failures(worst), failures(worst)

    # the same card without its terms is far off ngspice's
    bare = {key: value for key, value in values.items() if not (key[:1] in "lwp" and key[1:] in iv.BINNED_NAMES)}
    plain = card.write_card(tmp_path / "plain.lib", "teste", 1, bare,
                            lengths=(0.15e-6, 100e-6), widths=(0.36e-6, 100e-6), tnom=25.0)
    worst, _ = compare(rows, 1, temp=temp, path=plain)
    assert max(errors["current"] for region, errors in worst.items() if region != "subthreshold") > 0.01


@pytest.mark.parametrize("path", [CARDS[1], CASES / "card_nmos_terms.lib"], ids=["plain", "terms"])
def test_runs_of_one_size_give_the_bits_of_each_point(path):
    """A frame of a few sizes, each in a run of points as a fit holds them, is worked out once per
    size and spread; the same points one at a time, or shuffled, give the same bits."""
    values = card.read_card(path).params
    generator = np.random.default_rng(7)
    sizes = [(0.42e-6, 0.15e-6), (5e-6, 0.15e-6), (1e-6, 2e-6)]
    count = 40
    w = np.repeat([w for w, _ in sizes], count)
    l = np.repeat([l for _, l in sizes], count)
    vd = generator.uniform(-0.3, 1.8, w.size)
    vg = generator.uniform(0.0, 1.8, w.size)
    vb = generator.uniform(-1.8, 0.3, w.size)
    temp = np.repeat([25.0, 25.0, 85.0], count)
    together = iv.evaluate(values, 1, w, l, vd, vg, 0.0, vb, temp=temp)
    assert together.reverse.any() and (~together.reverse).any()
    order = generator.permutation(w.size)
    shuffled = iv.evaluate(values, 1, w[order], l[order], vd[order], vg[order], 0.0, vb[order], temp=temp[order])
    for field in ("ids", "id", "vth", "vdsat", "leff", "weff", "vsat_t", "isub", "ibd"):
        assert np.array_equal(getattr(shuffled, field), getattr(together, field)[order]), field
    for index in range(0, w.size, 7):
        alone = iv.evaluate(values, 1, w[index], l[index], vd[index], vg[index], 0.0, vb[index], temp=temp[index])
        assert alone.id == together.id[index] and alone.vth == together.vth[index], index


@pytest.mark.parametrize("count, runs, spread", [(63, 3, False), (64, 3, True), (64, 16, True), (64, 17, False)])
def test_spreading_at_its_limits_gives_the_bits_of_each_point(count, runs, spread, monkeypatch):
    """Fewer than 64 points, or more runs than a quarter of the points, are worked out point by
    point, the rest once per run; each way gives the bits of the points taken one at a time."""
    values = card.read_card(CASES / "card_nmos_terms.lib").params
    chunks = np.array_split(np.arange(count), runs)
    widths = np.linspace(0.42e-6, 5e-6, runs)
    w = np.concatenate([np.full(len(chunk), width) for chunk, width in zip(chunks, widths)])
    vg = np.linspace(0.2, 1.8, count)
    sizes = []
    size = iv._size
    monkeypatch.setattr(iv, "_size", lambda card, polarity, w, l, temp: sizes.append(np.size(w)) or
                        size(card, polarity, w, l, temp))
    together = iv.evaluate(values, 1, w, 0.15e-6, 1.2, vg, 0.0, -0.4)
    assert sizes == [runs if spread else count]
    for index in (0, count // 2, count - 1):
        assert together.id[index] == iv.evaluate(values, 1, w[index], 0.15e-6, 1.2, vg[index], 0.0, -0.4).id
