import os
import sys
from pathlib import Path

from ..measure.error import MeasureError
from . import corner, decks, run


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    folder = run.prepare(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    parameters, transistor_iip3 = corner.fitted(folder, header, netlist)
    card = folder / "trsw_fit.model"
    card.write_text(decks.card(parameters))
    nf_transistor, nf_model = corner.agreement(folder, header, netlist, card)
    iip3 = corner.model_iip3(folder, header, card)

    for key in ("g_rx_on", "c_rx_off", "c_tx_off", "tau_normal", "tau_fast", "k3", "k5"):
        print(f"{key} = {parameters[key]:.6g}")
    print(f"nf_transistor_db = {nf_transistor:.4f}")
    print(f"nf_model_db = {nf_model:.4f}")
    print(f"nf_error_db = {abs(nf_model - nf_transistor):.4f}")
    print(f"transistor_iip3_dbm = {transistor_iip3:.3f}")
    print(f"iip3_dbm = {iip3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
