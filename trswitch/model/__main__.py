import os
import sys

from ..measure.error import MeasureError
from . import corner, decks, fit, run


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    folder = run.prepare(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    parameters, transistor = corner.fitted(folder, header, netlist)
    card = folder / "trsw_fit.model"
    card.write_text(decks.card(parameters))
    nf_transistor, nf_model = corner.agreement(folder, header, netlist, card)
    model = corner.model_iip3s(folder, header, card)
    error, _ = fit.iip3_error(model, transistor)

    for key in ("g_rx_on", "c_rx_off", "c_tx_off", "tau_normal", "tau_fast", *fit.TERMS):
        print(f"{key} = {parameters[key]:.6g}")
    print(f"nf_transistor_db = {nf_transistor:.4f}")
    print(f"nf_model_db = {nf_model:.4f}")
    print(f"nf_error_db = {abs(nf_model - nf_transistor):.4f}")
    for centre in decks.CENTRES:
        print(f"transistor_iip3_{centre / 1e6:g}mhz_dbm = {transistor[centre]:.3f}")
        print(f"model_iip3_{centre / 1e6:g}mhz_dbm = {model[centre]:.3f}")
    print(f"transistor_iip3_dbm = {transistor[decks.F0]:.3f}")
    print(f"iip3_dbm = {model[decks.F0]:.3f}")
    print(f"iip3_error_db = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
