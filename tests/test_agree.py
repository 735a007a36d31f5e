import json
import re

import pytest

from gotsa import cli

# Corners and the scale of their model against tt's
CORNERS = {"tt": 1.0, "ss_hot": 1.1, "ff_cold": 0.9}
SAMPLES = 2

# The model at tt, and the noise groups that match it
GM1_S = 400e-6
ENC_E = 240.0
MARGINS = {"0.2p": 60.0, "2p": 75.0}
TERMS = {"thermal": 30.0, "flicker": 40.0, "mirror": 100.0, "shot": 30.0, "rf": 120.0, "shaper": 140.0,
         "amplifier": 50.0, "bias_vbn": 12.0, "bias_vbc": 4.0, "bias_vbp": 0.0, "bias_vcasc": 0.0, "bias_vbs": 3.0,
         "gate": 45.0}
GROUPS = {"m1": 50.0, "mirror": 100.0, "mf": 120.0, "detector": 30.0, "shaper_resistors": 140.0,
          "shaper_amplifier": 50.0, "gate": 45.0, "bias": 13.0}
REST_E = 200.0

# A comment and another configuration's row stand in the list; no gotsa:agree row
PENDING = """# Known misses
csa:spec:enc  no noise bench yet (step 4)
"""


def model(scale):
    """One corner of predicted.json."""
    return {"gm1_s": GM1_S * scale,
            "enc_e": {term: value * scale for term, value in TERMS.items()} | {"total": ENC_E * scale},
            "pm_deg": {cdet: margin * scale for cdet, margin in MARGINS.items()}}


def points():
    """(point, corner, sample or None, scale of the model)."""
    found = [(name, name, None, scale) for name, scale in CORNERS.items()]
    return found + [(f"sample_{sample}", "tt", sample, 1.0) for sample in range(1, SAMPLES + 1)]


def where(corner, cdet, sample):
    return f"{corner} cdet={cdet} ileak=100p" + (f" sample {sample}" if sample else "")


def channel(folder, ratios=(), pending="", reverse=False, netlist="schematic"):
    """predicted.json, the limits, the pending list and a signoff run in folder. Each figure reads the model times
    its ratio, 1 unless ratios ((point, figure) -> ratio) gives one; rest, which no term models, reads REST_E."""
    ratios = dict(ratios)
    corners = {name: model(scale) for name, scale in CORNERS.items()}
    (folder / "predicted.json").write_text(json.dumps({"corners": corners}))
    (folder / "limits.toml").write_text(f'[[spec]]\nname = "enc_mismatch"\nsamples = {SAMPLES}\n')
    (folder / "pending").write_text(PENDING + pending)

    rows = []
    for point, corner, sample, scale in points():
        def measured(figure, predicted):
            return predicted * scale * ratios.get((point, figure), 1.0)

        enc, margin = ("enc_mismatch", "phase_margin_mismatch") if sample else ("enc", "phase_margin")
        rows.append(f"{enc},{where(corner, '1p', sample)},{measured('enc', ENC_E)!r},e-,{netlist}")
        for cdet, value in MARGINS.items():
            rows.append(f"{margin},{where(corner, cdet, sample)},{measured(f'pm_{cdet}', value)!r},deg,{netlist}")

        run = folder / "csa" / "spec" / "noise" / where(corner, "1p", sample).replace(" ", "_").replace("=", "_")
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"search_rest         =  2.586746e+00\ngm1_s = {measured('gm1', GM1_S)!r}\n")
        groups = [f"enc_{group}_e = {measured(f'enc_{group}', value)!r}\n" for group, value in GROUPS.items()]
        (run / "post.log").write_text("".join(groups) + f"enc_rest_e = {REST_E}\nenc_all_e = 300\n")

    rows += ["gain,tt cdet=1p ileak=100p,5.25,mV/fC,schematic",
             'gain_sigma,"tt cdet=1p ileak=100p, sigma/mean of 30 samples",0.0012,1,schematic']
    table = ["row,where,value,unit,netlist"] + (rows[::-1] if reverse else rows)
    (folder / "csa" / "spec" / "values.csv").write_text("\n".join(table) + "\n")


def agree(folder, capsys):
    """gotsa agree on the files of channel: its exit code, its lines and its messages."""
    code = cli.main(["agree", "--predicted", str(folder / "predicted.json"), "--run", str(folder / "csa"),
                     "--pending", str(folder / "pending"), "--limits", str(folder / "limits.toml")])
    printed = capsys.readouterr()
    return code, printed.out.splitlines(), printed.err


def line_of(lines, label):
    found = [line for line in lines if line.startswith(f"agree {label}: ")]
    assert len(found) == 1, f"no line for {label}"
    return found[0]


def test_every_point_and_figure_is_printed(tmp_path, capsys):
    channel(tmp_path)
    code, lines, messages = agree(tmp_path, capsys)
    assert code == 0 and messages == ""
    assert len(lines) == 3 * 12 + SAMPLES * 4 + 1
    assert line_of(lines, "ss_hot enc") == "agree ss_hot enc: predicted 264.0, measured 264.0, ratio 1.000, within 10%"
    assert line_of(lines, "sample_2 pm_0.2p").endswith("ratio 1.000, within 30%")
    assert line_of(lines, "tt enc_bias") == "agree tt enc_bias: predicted 13.0, measured 13.0, ratio 1.000, within 15%"
    assert not [line for line in lines if "enc_rest" in line]
    assert lines[-1].startswith("agree: figures 44, misses 0, known misses 0, worst ratio 1.000 at ")


BOUNDS = {"enc": 1.1, "gm1": 1.3, "pm_0.2p": 1.3, "pm_2p": 1.3, "enc_m1": 1.15, "enc_gate": 1.15, "enc_bias": 1.15}


@pytest.mark.parametrize("point, figure", [("tt", "enc"), ("sample_2", "enc"), ("ss_hot", "gm1"),
                                           ("sample_1", "gm1"), ("ff_cold", "pm_0.2p"), ("sample_2", "pm_2p"),
                                           ("tt", "enc_m1"), ("ss_hot", "enc_gate"), ("ff_cold", "enc_bias")])
@pytest.mark.parametrize("past, code", [(-0.001, 0), (0.001, 1)])
@pytest.mark.parametrize("side", [1, -1])
def test_a_figure_agrees_within_its_bound_either_way(point, figure, past, code, side, tmp_path, capsys):
    bound = BOUNDS[figure]
    ratio = (bound + past) ** side
    channel(tmp_path, {(point, figure): ratio})
    returned, lines, messages = agree(tmp_path, capsys)
    assert returned == code
    within = f"within {round((bound - 1) * 100)}%"
    assert line_of(lines, f"{point} {figure}").endswith(f"ratio {ratio:.3f}, " + ("miss" if code else within))
    assert (f"{point} {figure} is {ratio:.3f} times the model" in messages) == bool(code)


def test_bias_is_held_against_the_root_sum_of_the_bias_terms(tmp_path, capsys):
    # 12, 4 and 3 e- on vbn, vbc and vbs make 13 e-; the bias group reading 12 e- is within 15% of 13 only
    channel(tmp_path, {("tt", "enc_bias"): 12 / 13})
    code, lines, _ = agree(tmp_path, capsys)
    assert code == 0
    assert line_of(lines, "tt enc_bias").startswith("agree tt enc_bias: predicted 13.0, measured 12.0")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("ratios, worst", [
    ({("ss_hot", "enc"): 1.08, ("sample_2", "pm_2p"): 1 / 1.06, ("tt", "enc_mf"): 1.05}, "1.080 at ss_hot enc"),
    ({("ss_hot", "enc"): 1.06, ("sample_2", "pm_2p"): 1 / 1.08, ("tt", "enc_mf"): 1.05}, "0.926 at sample_2 pm_2p"),
])
def test_the_worst_ratio_is_named_whichever_order_the_points_come_in(ratios, worst, reverse, tmp_path, capsys):
    channel(tmp_path, ratios, reverse=reverse)
    code, lines, _ = agree(tmp_path, capsys)
    assert code == 0
    assert lines[-1].endswith(f"worst ratio {worst}")


def dropped(part):
    def change(text):
        kept = [line for line in text.splitlines() if part not in line]
        assert len(kept) < len(text.splitlines()), f"no line holds {part}"
        return "\n".join(kept) + "\n"

    return change


def swapped(old, new):
    def change(text):
        assert old in text, f"no {old}"
        return text.replace(old, new)

    return change


def predicted_without(*keys):
    def change(text):
        table = json.loads(text)
        inner = table
        for key in keys[:-1]:
            inner = inner[key]
        del inner[keys[-1]]
        return json.dumps(table)

    return "predicted.json", change


VALUES = "csa/spec/values.csv"
RUN = "csa/spec/noise/ff_cold_cdet_1p_ileak_100p/"

BROKEN = {
    "no corner": (VALUES, dropped("enc,ss_hot"), "has no enc at ss_hot"),
    "unknown corner": (VALUES, lambda text: text + "enc,ss_wcs cdet=1p ileak=100p,216.0,e-,schematic\n",
                       "the model has no corner ss_wcs"),
    "unmodelled corner in a sample": (VALUES, lambda text: text + "enc_mismatch,ss_bcs cdet=1p ileak=100p sample 1,"
                                      "216.0,e-,schematic\n", "the model has no corner ss_bcs"),
    "no sample": (VALUES, dropped("tt cdet=2p ileak=100p sample 2,"), "has no pm_2p at sample_2"),
    "abc": (VALUES, swapped("enc,tt cdet=1p ileak=100p,240.0", "enc,tt cdet=1p ileak=100p,abc"),
            "enc at tt cdet=1p ileak=100p is 'abc', not a finite number"),
    "nan": (VALUES, swapped("tt cdet=2p ileak=100p,75.0", "tt cdet=2p ileak=100p,nan"), "is 'nan', not a finite"),
    "twice": (VALUES, lambda text: text + "enc,ff_cold cdet=1p ileak=100p,216.0,e-,schematic\n", "appears twice"),
    "no header": (VALUES, dropped("row,where"), "does not start with its header"),
    "no values.csv": (VALUES, None, "can't read the sign-off figures"),
    "no predicted.json": ("predicted.json", None, "can't read the predictions"),
    "no pending list": ("pending", None, "can't read the pending list"),
    "no run.log": (RUN + "run.log", None, "run.log is missing"),
    "no gm1": (RUN + "run.log", dropped("gm1_s"), "prints gm1_s 0 times"),
    "no group": (RUN + "post.log", dropped("enc_mf_e"), "prints enc_mf_e 0 times"),
    "no gate": (RUN + "post.log", dropped("enc_gate_e"), "prints enc_gate_e 0 times"),
    "garbled bias": (RUN + "post.log", lambda text: re.sub(r"enc_bias_e = \S+", "enc_bias_e = x", text),
                     "enc_bias_e is 'x'"),
    "no predicted enc": (*predicted_without("corners", "ss_hot", "enc_e"), "has no corners.ss_hot.enc_e"),
    "no predicted corner": (*predicted_without("corners", "ff_cold"), "has no corners.ff_cold"),
    "no predictions": (*predicted_without("corners"), "has no corners"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_what_is_missing_or_garbled_fails_and_is_named(case, tmp_path, capsys):
    channel(tmp_path)
    name, change, message = BROKEN[case]
    if change is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(change((tmp_path / name).read_text()))
    code, lines, messages = agree(tmp_path, capsys)
    assert code == 2 and lines == []
    assert message in messages


def test_a_corner_the_model_leaves_out_is_passed_over(tmp_path, capsys):
    channel(tmp_path)
    values = tmp_path / VALUES
    values.write_text(values.read_text() + "enc,ss_bcs cdet=1p ileak=100p,999.0,e-,schematic\n"
                      "phase_margin,ss_bcs cdet=0.2p ileak=100p,1.0,deg,schematic\n")
    code, lines, messages = agree(tmp_path, capsys)
    assert code == 0 and messages == ""
    assert not [line for line in lines if "ss_bcs" in line]


LISTED = "gotsa:agree:enc:ss_hot  the model leaves out the bias lines' noise; 370 against 263 e-\n"


def test_a_listed_miss_is_a_known_miss(tmp_path, capsys):
    channel(tmp_path, {("ss_hot", "enc"): 1.4}, LISTED)
    code, lines, messages = agree(tmp_path, capsys)
    assert code == 0 and messages == ""
    assert line_of(lines, "ss_hot enc").endswith("ratio 1.400, known miss (gotsa:agree:enc:ss_hot)")
    assert "misses 0, known misses 1, worst ratio 1.400 at ss_hot enc" in lines[-1]


def test_the_same_miss_unlisted_fails(tmp_path, capsys):
    channel(tmp_path, {("ss_hot", "enc"): 1.4})
    code, lines, messages = agree(tmp_path, capsys)
    assert code == 1
    assert line_of(lines, "ss_hot enc").endswith("ratio 1.400, miss")
    assert "ss_hot enc is 1.400 times the model" in messages


@pytest.mark.parametrize("change", [dropped("enc_rest_e"), swapped("enc_rest_e = 200.0", "enc_rest_e = abc")])
def test_rest_is_neither_read_nor_judged(change, tmp_path, capsys):
    channel(tmp_path)
    post = tmp_path / RUN / "post.log"
    post.write_text(change(post.read_text()))
    code, lines, messages = agree(tmp_path, capsys)
    assert code == 0 and messages == ""


def test_a_row_that_matches_no_miss_fails(tmp_path, capsys):
    channel(tmp_path, {("ss_hot", "enc"): 1.05}, LISTED)
    code, lines, messages = agree(tmp_path, capsys)
    assert code == 1
    assert line_of(lines, "ss_hot enc").endswith("within 10%")
    assert "gotsa:agree:enc:ss_hot in" in messages and "must be removed" in messages


@pytest.mark.parametrize("row", ["gotsa:agree:enc:sample_*", "gotsa:agree:enc*:sample_?", "gotsa:agree:*:sample_[12]"])
def test_wildcards_list_misses(row, tmp_path, capsys):
    misses = {(f"sample_{sample}", "enc"): 1.35 for sample in range(1, SAMPLES + 1)}
    channel(tmp_path, misses, f"{row}  the samples carry the bias cell's noise too\n")
    code, lines, messages = agree(tmp_path, capsys)
    assert code == 0 and messages == ""
    assert line_of(lines, "sample_2 enc").endswith(f"known miss ({row})")


def test_a_netlist_other_than_the_schematic_is_named(tmp_path, capsys):
    channel(tmp_path, netlist="layout")
    code, lines, _ = agree(tmp_path, capsys)
    assert code == 0
    assert line_of(lines, "tt enc (layout)").endswith("within 10%")
    assert line_of(lines, "sample_1 gm1 (layout)").endswith("within 30%")


def test_agree_holds_every_group_that_the_post_script_prints():
    from gotsa import agree as check, noise_groups

    assert set(check.GROUPS) | set(check.UNJUDGED) == {f"enc_{group}" for group, _ in noise_groups.GROUPS}
    assert not set(check.GROUPS) & set(check.UNJUDGED)
