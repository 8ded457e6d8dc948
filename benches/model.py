import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf import measure, model  # noqa: E402
from nicbuf.spice import run  # noqa: E402



def side_by_side(figure, unit, behaviour, transistors):
    """The model's figure and the transistors' beside it, for each range."""
    for name, _ in model.RANGES:
        print(f"{figure}_{name}_{unit} = {behaviour[name]:.4f}")
        print(f"transistor_{figure}_{name}_{unit} = {transistors[name]:.4f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
    osdi = model.compiled()

    # the two-tone runs take two thirds of the bench and bear on no row, so only --im3 makes them
    tones = "--im3" in sys.argv[1:]

    # block benches
    for name, deck in model.block_decks(header, netlist, tones):
        run(folder, name, deck)
    parameters = model.parameters(folder, tones)
    card = folder / "model.inc"
    card.write_text(model.card(parameters))
    for key, value in parameters.items():
        print(f"note: {key} = {value:.6g}")

    # transistors and model
    run(folder, "channel", model.channel_deck(header, netlist))
    run(folder, "model", model.model_deck(header, netlist, osdi, card, tones=tones))
    transistors = model.figures(folder, "channel")
    behaviour = model.figures(folder, "model")

    # the virtual grounds' residual admittance changes with frequency, so it is fitted again at the
    # model's own corner in each range and the model run once more
    corners = {name: behaviour.f3db_mhz[name] * 1e6 for name, _ in model.RANGES}
    parameters = model.parameters(folder, tones, corners)
    card.write_text(model.card(parameters))
    for key in ("gg1", "cg1", "gg2", "cg2", "gg1_low", "cg1_low", "gg2_low", "cg2_low"):
        print(f"note: {key} at the model's corner = {parameters[key]:.6g}")
    run(folder, "model", model.model_deck(header, netlist, osdi, card, tones=tones))
    behaviour = model.figures(folder, "model")

    error, where = model.worst_difference(behaviour.zt_db, transistors.zt_db)
    print(f"zt_err_db = {error:.4f}")
    print(f"note: the model differs most in the {where} range")
    side_by_side("zt", "db", behaviour.zt_db, transistors.zt_db)
    side_by_side("f3db", "mhz", behaviour.f3db_mhz, transistors.f3db_mhz)
    error, where = model.worst_percent(behaviour.f3db_mhz, transistors.f3db_mhz)
    print(f"f3db_err_pct = {error:.3f}")
    print(f"note: the corners differ most in the {where} range")
    side_by_side("fhp", "khz", behaviour.fhp_khz, transistors.fhp_khz)
    print(f"fhp_khz = {measure.worst(behaviour.fhp_khz.values(), 'max'):.4f}")
    print(f"in_pa = {behaviour.in_pa:.4f}")
    print(f"transistor_in_pa = {transistors.in_pa:.4f}")
    for name, _ in model.RANGES if tones else ():
        frequency, data = model._read(folder, f"model_{name}.dat")
        at_3mhz = measure.value_at(frequency, 20 * model.np.log10(abs(data["zt"])), 3e6)
        print(f"im3_{name}_db = {model.im3(folder, at_3mhz, name=name):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError) as error:
        sys.exit(f"error: {error}")
