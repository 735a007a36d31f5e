"""gotsa enc --sized: every ENC term of the committed sizes at a corner."""

from pathlib import Path

from gotsa import bias, bias_noise, enc, sizer, sizes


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
    result = sizer.sized_enc(cells, corner.name, lines, figures=figures, folder=args.folder, kit_name=args.kit)
    m1 = result.m1
    found = {"corner": corner.name, "temp_c": corner.temp, "m1_w_um": m1.width, "m1_l_um": m1.length,
             "m1_id_a": m1.current, "gm1_s": result.gm1, "ctot_f": result.ctot, "cf_f": result.front.cf,
             "rf_ohm": result.front.rf}
    found |= {f"enc_{name}_e": result.terms[name] for name in enc.TERMS + ("total",)}
    for name, value in found.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
