"""The ENC model of the sized channel at a corner, as the sizer predicts it."""

from dataclasses import replace
from pathlib import Path

from gotsa import bias, bias_noise, enc, kit, operating, shaper, sizer, sizes
from gotsa.operating import Currents
from gotsa.sizes import MIM_SCALE
from gotsa.table_format import FOLDER


def solve_all(cells, figures, folder=str(FOLDER), kit_name=kit.KIT):
    """sizer.solve_all with the currents that csa_bias gives, from its figures of bias.predict."""
    amp = cells["csa_amp"]
    currents = Currents(amp["M5"].current, amp["M6"].current,
                        tuple((name, (each["i_m5"], each["i_m6"], each["vcasc"])) for name, each in figures.items()))
    return {name: operating.solve(cells, currents, name, folder, kit_name) for name in enc.CORNERS}


def evaluate(cells, corner_name, lines=None, spec=None, points=None, figures=None, folder=str(FOLDER),
             kit_name=kit.KIT):
    """enc.evaluate of the cells at a corner: M1 at its design current under the mirror as sized at tt, Rf and
    the shaper's feed at what csa_bias gives at the corner, Cf at the corner's MIM, and the noise of csa_bias's
    lines (enc.Lines) where given. points (sizer.solve_all) and figures (bias.predict) are computed unless given."""
    spec = spec or sizer.Specification()
    if figures is None:
        figures = bias.predict(sizer.needs_of(cells, folder, kit_name), cells["csa_bias"], folder, kit_name)
    points = points or solve_all(cells, figures, folder, kit_name)
    corner = points[corner_name].corner
    given = figures[corner_name]
    rf = sizer.rf(cells["csa_feedback"], corner_name, folder, kit_name, given["i_mr"])
    front = replace(spec.front, rf=rf, cin_extra=sizer.WIRING_IN, cf=spec.cf * MIM_SCALE[corner.cap])
    amplifier = shaper.amplifier(cells["shaper"], corner, folder, kit_name, feed=given["i_vbs"])
    m1 = cells["csa_input"]["M1"]
    return enc.evaluate(front, enc.Input(m1.width, m1.length, m1.current), corner_name,
                        sizer.mirror_model(cells, points["tt"]), amplifier, folder, kit_name, lines)


def main(args):
    """gotsa enc --sized: every term at one corner, with the noise of csa_bias's lines run into args.out/CORNER."""
    given = [name for name in ("w", "l", "id", "rf") if getattr(args, name) is not None]
    if given:
        raise enc.EncError(f"--sized takes M1 and Rf from the sizes; drop --{', --'.join(given)}")
    corner = enc.corner_for(args)
    cells = sizes.load()
    needs = sizer.needs_of(cells, args.folder, args.kit)
    figures = bias.predict(needs, cells["csa_bias"], args.folder, args.kit)
    sized = bias_noise.cell(needs, cells["csa_bias"], args.folder, args.kit, figures)
    try:
        lines = bias_noise.run(sized, corner, Path(args.out) / corner.name, args.kit, mf=cells["csa_feedback"]["MF"])
    except bias_noise.BiasNoiseError as error:
        raise enc.EncError(str(error)) from None
    result = evaluate(cells, corner.name, lines, figures=figures, folder=args.folder, kit_name=args.kit)
    m1 = result.m1
    found = {"corner": corner.name, "temp_c": corner.temp, "m1_w_um": m1.width, "m1_l_um": m1.length,
             "m1_id_a": m1.current, "gm1_s": result.gm1, "ctot_f": result.ctot, "cf_f": result.front.cf,
             "rf_ohm": result.front.rf}
    found |= {f"enc_{name}_e": result.terms[name] for name in enc.TERMS + ("total",)}
    for name, value in found.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
