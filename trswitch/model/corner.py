import numpy as np

from ..measure import two_tone
from . import decks, fit, run

NOISE = decks.ROOT / "benches" / "noise.sp"


def fitted(folder, header, netlist):
    """Block runs on the arms, the transistor two-tone runs and the fit, at the header's corner."""
    run.ngspice(folder, "blocks.sp", decks.block_deck(header, netlist))
    run.ngspice(folder, "arms.sp", decks.arm_deck(header, netlist))
    run.ngspice(folder, "control.sp", decks.control_deck(header, netlist))
    parameters = fit.arm_parameters(run.plot(folder, "arms.raw"), run.plot(folder, "blocks.raw"))
    parameters.update(fit.control_parameters(run.plot(folder, "control.raw"), decks.probes))

    levels = []
    for tone in decks.FIT_DBM:
        name = f"two_tone_{tone:g}"
        run.ngspice(folder, f"{name}.sp", decks.two_tone_core(header, netlist, tone, f"{name}.raw"))
        data = run.plot(folder, f"{name}.raw")
        levels.append((np.real(data["time"]), np.real(data["v(ant)"])))

    # impedance at ant from the linear card, then the compression terms
    linear = folder / "linear.model"
    linear.write_text(decks.card({**parameters, "k3": 0, "k5": 0}))
    run.ngspice(folder, "impedance.sp", decks.model_impedance(header, linear, "impedance.raw"))
    impedance = np.asarray(run.plot(folder, "impedance.raw")["v(ant)"])[[0, 2]]
    parameters.update(fit.compression_terms(levels, impedance))
    transistor_iip3 = two_tone.iip3_dbm(*levels[0], decks.F1, decks.F2, decks.FIT_DBM[0])
    return parameters, transistor_iip3


def agreement(folder, header, netlist, card):
    """RX noise figure of the transistors and of the model, from the sign-off noise bench."""
    bench = NOISE.read_text()
    transistor = run.ngspice(folder, "noise_transistor.sp", decks.transistor_deck(bench, header, netlist))
    model = run.ngspice(folder, "noise_model.sp", decks.bench_deck(bench, header, card))
    return run.figure(transistor, "rx_nf_db"), run.figure(model, "rx_nf_db")


def model_iip3(folder, header, card, tone=decks.FIT_DBM[0], f1=decks.F1, f2=decks.F2, name="two_tone_model"):
    run.ngspice(folder, f"{name}.sp", decks.model_two_tone(header, card, tone, f1, f2, f"{name}.raw"))
    data = run.plot(folder, f"{name}.raw")
    return two_tone.iip3_dbm(np.real(data["time"]), np.real(data["v(ant)"]), f1, f2, tone)
