# Runner tests

import json
import multiprocessing
import subprocess
from pathlib import Path

import pytest

from numthreshwave import kits, spice

RAMP_DECK = """* ramp into a resistor
V1 a 0 pwl(0 0 1n 1)
R1 a 0 1k
.control
set num_threads=1
tran 10p 1n
{measure}
let last = v(a)[length(v(a)) - 1]
print last
.endc
.end
"""

IHP_DECK = """* one sg13g2 NMOS at its operating point
.lib "{models}" mos_tt
Vd d 0 dc 1.2
Vg g 0 dc 1.2
XN d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
set num_threads=1
op
let idn = -i(vd)
print idn
.endc
.end
"""

INCLUDE_DECK = """* included divider
V1 a 0 dc 1
.include "{path}"
.control
set num_threads=1
op
let mid = v(b)
print mid
.endc
.end
"""


def ramp_deck(measure="", expect=("last",)):
    return spice.Deck(RAMP_DECK.format(measure=measure), "sky130A", list(expect), "ramp")


def ihp_deck():
    kit = kits.get("ihp-sg13g2")
    models = kit.path(kit.corner().models)
    return spice.Deck(IHP_DECK.format(models=models), kit.name, ["idn"], "nmos")


def write_divider(folder, lower="1k"):
    """Writes a divider file that includes its lower leg from a second file."""
    (folder / "leg.inc").write_text(f"R2 b 0 {lower}\n")
    (folder / "divider.inc").write_text('R1 a b 1k\n.include "leg.inc"\n')
    return folder / "divider.inc"


def refuse_to_run(*args, **kwargs):
    raise AssertionError("ngspice was started although the cache held the run")


def test_ramp_deck_runs(build):
    values = spice.run(ramp_deck())
    print(f"last = {values['last']}")
    assert values["last"] == pytest.approx(1.0)


def test_failed_measurement_is_an_error(build):
    deck = ramp_deck("meas tran tcross when v(a)=2 rise=1", ["last", "tcross"])
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(deck)
    print(caught.value)
    assert "tcross" in str(caught.value)


def test_missing_name_is_an_error(build):
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(ramp_deck(expect=["last", "absent"]))
    print(caught.value)
    assert "absent" in str(caught.value)


def test_error_line_is_an_error(build):
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(ramp_deck("echo Error: planted in the log"))
    print(caught.value)
    assert "planted" in str(caught.value)


def test_abort_line_is_an_error(build):
    # a batch deck follows the session's rule on aborted runs
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(ramp_deck("echo tran simulation(s) aborted"))
    print(caught.value)
    assert "aborted" in str(caught.value)


def _claim_in_child(queue):
    queue.put(str(spice.run_folder(kits.get("sky130A"))))


def test_two_processes_never_share_a_run_folder(build):
    # claim a folder here, then in a forked child that starts from the same worker index
    mine = spice.run_folder(kits.get("sky130A"))
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    child = context.Process(target=_claim_in_child, args=(queue,))
    child.start()
    theirs = queue.get(timeout=60)
    child.join(60)
    print(f"parent {mine}, child {theirs}")
    assert Path(theirs) != mine
    assert spice.run_folder(kits.get("sky130A")) == mine


def test_spiceinit_follows_the_kit(build):
    ihp, sky = kits.get("ihp-sg13g2"), kits.get("sky130A")
    ihp_folder, sky_folder = spice.run_folder(ihp), spice.run_folder(sky)
    print(f"run folders: {ihp_folder}, {sky_folder}")
    assert ihp_folder != sky_folder
    assert ihp.name in ihp_folder.parts and sky.name in sky_folder.parts

    # run the IHP deck
    values = spice.run(ihp_deck(), use_cache=False)
    print(f"IHP drain current {values['idn']:.3e} A")
    assert values["idn"] > 0
    assert (ihp_folder / ".spiceinit").read_text() == spice.spiceinit_text(ihp)

    # plant the IHP .spiceinit where sky130 runs, then run sky130
    (sky_folder / ".spiceinit").write_text(spice.spiceinit_text(ihp))
    values = spice.run(ramp_deck(), use_cache=False)
    print(f"sky130 last = {values['last']}")
    assert (sky_folder / ".spiceinit").read_text() == spice.spiceinit_text(sky)
    assert "osdi" not in spice.spiceinit_text(sky)
    assert (ihp_folder / ".spiceinit").read_text() == spice.spiceinit_text(ihp)


def test_spiceinit_replaced_in_a_shared_folder(build, monkeypatch):
    shared = build / "run" / "shared"
    shared.mkdir(parents=True)
    monkeypatch.setattr(spice, "run_folder", lambda kit: shared)

    # run IHP first, leaving its .spiceinit behind
    spice.run(ihp_deck(), use_cache=False)
    print(f"after IHP: .spiceinit present {(shared / '.spiceinit').exists()}")
    assert (shared / ".spiceinit").exists()

    # run sky130 in the same folder
    values = spice.run(ramp_deck(), use_cache=False)
    print(f"after sky130: .spiceinit holds {(shared / '.spiceinit').read_text()!r}, last = {values['last']}")
    assert (shared / ".spiceinit").read_text() == spice.spiceinit_text(kits.get("sky130A"))


def test_cache_key_follows_included_file(tmp_path):
    path = write_divider(tmp_path)
    deck = spice.Deck(INCLUDE_DECK.format(path=path), "sky130A", ["mid"])
    first = spice.cache_key(deck)
    assert spice.cache_key(deck) == first

    # edit the divider
    # File digests are cached by size and mtime, and two writes within one clock tick share an mtime, so the
    # edit changes the length as well.
    path.write_text('R1 a b 2k\n.include "leg.inc"\n  \n')
    second = spice.cache_key(deck)
    print(f"divider edited: {first[:12]} -> {second[:12]}")
    assert second != first

    # change the file that it includes in turn
    (tmp_path / "leg.inc").write_text("R2 b 0 10k\n")
    third = spice.cache_key(deck)
    print(f"leg edited: {second[:12]} -> {third[:12]}")
    assert third != second


def test_cache_key_follows_pdk_root(tmp_path, monkeypatch):
    deck = ramp_deck()
    first = spice.cache_key(deck)

    # point PDK_ROOT at the same kits by another path
    alias = tmp_path / "pdk"
    alias.symlink_to(kits.pdk_root())
    monkeypatch.setenv("PDK_ROOT", str(alias))
    second = spice.cache_key(deck)
    print(f"PDK_ROOT {alias}: {first[:12]} -> {second[:12]}")
    assert second != first


def test_cache_hit_skips_ngspice(build, tmp_path, monkeypatch):
    path = write_divider(tmp_path)
    deck = spice.Deck(INCLUDE_DECK.format(path=path), "sky130A", ["mid"])

    # run once in ngspice
    first = spice.run(deck)
    print(f"first run: mid = {first['mid']}")
    assert first["mid"] == pytest.approx(0.5)

    # run again with ngspice unavailable
    monkeypatch.setattr(subprocess, "run", refuse_to_run)
    assert spice.run(deck) == first
    print("second run came from the cache")

    # edit the leg; the run must miss the cache
    (tmp_path / "leg.inc").write_text("R2 b 0 3k\n")
    with pytest.raises(AssertionError, match="ngspice was started"):
        spice.run(deck)
    print("edited leg missed the cache")


def test_cache_hit_checks_expected_names(build):
    spice.run(ramp_deck())
    with pytest.raises(spice.SpiceError):
        spice.run(ramp_deck(expect=["last", "absent"]))


def test_parse_output_reads_value_lines():
    text = "\n".join([
        "No. of Data Rows : 108",
        "k0_y = 1.800000e+00",
        "K1_IDD = -1.86581e-12",
        "tok                 =  5.000000e-10",
        "q = 1.5e-15 from= 0.0 to= 3e-10",
        " meas tran tcross when v(a)=2 rise=1 failed!",
    ])
    values = spice.parse_output(text)
    print(values)
    assert values == {"k0_y": 1.8, "k1_idd": -1.86581e-12, "tok": 5e-10, "q": 1.5e-15}


COLLAPSE = ('doAnalyses: TRAN:  Timestep too small; time = 2.75226e-09, timestep = 5e-26: '
            'trouble with node "vdd_src#branch"')


@pytest.mark.parametrize("problems, end, when, expected", [
    ([COLLAPSE, "tran simulation(s) aborted"], 2.75226321e-09, 2.75226321e-09, True),
    ([COLLAPSE, "tran simulation(s) aborted"], 2.75226321e-09, 2.75226321e-09 * (1 + 2e-5), False),
    ([COLLAPSE, "tran simulation(s) aborted"], 2.70e-09, 2.75226321e-09, False),
    ([COLLAPSE, "tran simulation(s) aborted", "meas tran m0_v3 when v(n_x)=0.96 fall=1 failed!"],
     2.75226321e-09, 2.75226321e-09, False),
    ([COLLAPSE.replace("2.75226e-09", "2.75x26e-09"), "tran simulation(s) aborted"],
     2.75226321e-09, 2.75226321e-09, False),
    (["tran simulation(s) aborted"], 2.75226321e-09, 2.75226321e-09, False),
], ids=["at the stop", "just past the stop's tolerance", "point short of its stop", "another failure",
        "garbled time", "abort alone"])
def test_collapse_at_the_stop_is_told_apart(problems, end, when, expected):
    # place the collapse at the given time and the point's stop at 2.75226321 ns
    problems = [problem.replace("2.75226e-09", f"{when:.6g}") if when != 2.75226321e-09 else problem
                for problem in problems]
    block = spice.Block("", ["m0_te", "m0_stop"], [("m0_te", "m0_stop")], "collapse", 1)
    error = spice.SpiceError("failed", {"m0_te": end, "m0_stop": 2.75226321e-09}, problems)
    print(f"  problems {problems}, end {end:.9g}: {spice.collapsed_at_stop(error, block)}")
    assert spice.collapsed_at_stop(error, block) is expected


def test_cache_entry_is_written_whole(tmp_path):
    cached = tmp_path / "ab" / "abcdef.json"
    spice.store(cached, {"t_cross": 1.25e-10})
    spice.store(cached, {"t_cross": 1.5e-10})
    left = sorted(path.name for path in cached.parent.iterdir())
    print(f"  {left}")
    assert left == ["abcdef.json"] and json.loads(cached.read_text()) == {"t_cross": 1.5e-10}


def test_trim_keeps_the_named_subcircuits_and_every_line_outside():
    text = "\n".join(["* models", ".param a=1", ".subckt keep_me d g s b", ".model m nmos", "+ level=54", ".ends",
                      ".subckt drop_me d g s b", ".model n nmos", ".ends drop_me", ".param b=2", ""])
    kept = spice.trim_subcircuits(text, {"keep_me"})
    print("  " + kept.replace("\n", " | "))
    assert kept.splitlines() == ["* models", ".param a=1", ".subckt keep_me d g s b", ".model m nmos", "+ level=54",
                                 ".ends", ".param b=2"]


def test_trimmed_sky130_library_gives_the_same_transient(build):
    kit = kits.get("sky130A")
    corner = kit.corner("tt")
    library = spice.model_library(kit, corner)
    text = library.read_text()
    fets = (library.parent / "continuous__models_fet.spice").read_text()
    print(f"  {library}: {len(text.splitlines())} lines, FET models cut to {len(fets.splitlines())} lines")
    kept = {line.split()[1] for line in fets.splitlines() if line.lower().startswith(".subckt")}
    print(f"  subcircuits kept: {sorted(kept)}")
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= kept
    assert "sky130_fd_pr__nfet_g5v0d10v5" not in kept
    assert spice.model_library(kits.get("ihp-sg13g2"), kits.get("ihp-sg13g2").corner("tt")) == \
        kits.get("ihp-sg13g2").path(kits.get("ihp-sg13g2").corner("tt").models)

    # run one inverter on the kit's own library and on the trimmed copy
    body = "\n".join(["Vdd vdd 0 1.8", "Vin in 0 pwl(0 0 100p 0 150p 1.8)",
                      "X1 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                      "X2 out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "C1 out 0 10f",
                      ".control", "tran 0.1p 600p", "meas tran t50 when v(out)=0.9 fall=1", "print t50", ".endc",
                      ".end"])
    found = {}
    for label, path in (("kit", kit.path(corner.models)), ("trimmed", library)):
        deck = spice.Deck(f"* inverter on the {label} library\n.lib \"{path}\" tt\n{body}\n", kit.name, ["t50"], label)
        found[label] = spice.run(deck, use_cache=False)["t50"]
        print(f"  {label} library: 50 % crossing {found[label]:.9e} s")
    assert found["trimmed"] == found["kit"]


def test_library_without_the_section_is_an_error(build, tmp_path):
    import dataclasses

    kit = kits.get("sky130A")
    corner = dataclasses.replace(kit.corner("tt"), section="nosection")
    with pytest.raises(spice.SpiceError, match="has no section nosection"):
        spice.model_library(kit, corner)
