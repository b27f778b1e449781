import numpy as np

from ..measure import two_tone
from . import decks, fit, run

NOISE = decks.ROOT / "benches" / "noise.sp"

# model evaluations of the Gauss-Newton search after the first estimate
EVALUATIONS = 6


def label(centre, tone):
    return f"{centre / 1e6:g}mhz_{tone:g}dbm"


def transistor_two_tones(folder, header, netlist):
    """The arms' two-tone runs at every fit point and at every centre at the lower level."""
    points = sorted({*decks.FIT_RUNS, *((centre, decks.FIT_DBM[0]) for centre in decks.CENTRES)})
    runs = {}
    for centre, tone in points:
        name = f"two_tone_{label(centre, tone)}"
        run.ngspice(folder, f"{name}.sp", decks.two_tone_core(header, netlist, tone, f"{name}.raw", centre))
        data = run.plot(folder, f"{name}.raw")
        runs[centre, tone] = {"time": np.real(data["time"]), "ant": np.real(data["v(ant)"]),
                              "a": np.real(data["v(xatx.n0)"]), "b": np.real(data["v(xatx.n3)"]), "centre": centre}
    return runs


def iip3(record, tone):
    f1, f2 = decks.tones(record["centre"])
    return two_tone.iip3_dbm(record["time"], record["ant"], f1, f2, tone)


def model_record(folder, header, card, tone, centre, name):
    run.ngspice(folder, f"{name}.sp", decks.model_two_tone(header, card, tone, centre, f"{name}.raw"))
    data = run.plot(folder, f"{name}.raw")
    return {"time": np.real(data["time"]), "ant": np.real(data["v(ant)"]), "centre": centre}


def model_products(folder, header, card):
    products = {}
    for centre, tone in decks.FIT_RUNS:
        record = model_record(folder, header, card, tone, centre, f"model_{label(centre, tone)}")
        products[centre, tone] = fit.products_at(record["time"], record["ant"], centre)
    return products


def fitted(folder, header, netlist):
    """Block runs on the arms, the transistor two-tone runs and the fit, at the header's corner.

    Returns the card's parameters and the transistors' IIP3 at each centre."""
    run.ngspice(folder, "blocks.sp", decks.block_deck(header, netlist))
    run.ngspice(folder, "arms.sp", decks.arm_deck(header, netlist))
    run.ngspice(folder, "control.sp", decks.control_deck(header, netlist))
    parameters = fit.arm_parameters(run.plot(folder, "arms.raw"), run.plot(folder, "blocks.raw"))
    parameters.update(fit.control_parameters(run.plot(folder, "control.raw"), decks.probes))

    runs = transistor_two_tones(folder, header, netlist)

    # transfers to ant on the linear card, then the compression terms
    linear = folder / "linear.model"
    linear.write_text(decks.card({**parameters, **{term: 0 for term in fit.TERMS}}))
    centres = sorted({centre for centre, _ in decks.FIT_RUNS})
    run.ngspice(folder, "transfer.sp", decks.model_transfer(header, linear, centres))
    transfers = {centre: run.plot(folder, decks.transfer_raw(centre)) for centre in centres}
    columns = {key: fit.columns(runs[key], transfers[key[0]]) for key in decks.FIT_RUNS}
    measured = {key: fit.products_at(runs[key]["time"], runs[key]["ant"], key[0]) for key in decks.FIT_RUNS}

    # Each step starts from the best terms so far, and a step that did not improve them is halved, because the
    # full step overshoots the upper level at the slow corners.
    terms = fit.start(columns, measured)
    trial = folder / "trial.model"
    best = None
    share = 1.0
    for _ in range(EVALUATIONS):
        trial.write_text(decks.card({**parameters, **terms}))
        products = model_products(folder, header, trial)
        misfit = fit.misfit(measured, products)
        if best is None or misfit < best[0]:
            best = (misfit, terms, products)
            share = 1.0
        else:
            share /= 2
        proposal = fit.corrected(best[1], columns, measured, best[2])
        terms = {term: best[1][term] + share * (proposal[term] - best[1][term]) for term in fit.TERMS}
    parameters.update(best[1])

    transistor = {centre: iip3(runs[centre, decks.FIT_DBM[0]], decks.FIT_DBM[0]) for centre in decks.CENTRES}
    return parameters, transistor


def agreement(folder, header, netlist, card):
    """RX noise figure of the transistors and of the model, from the sign-off noise bench."""
    bench = NOISE.read_text()
    transistor = run.ngspice(folder, "noise_transistor.sp", decks.transistor_deck(bench, header, netlist))
    model = run.ngspice(folder, "noise_model.sp", decks.bench_deck(bench, header, card))
    return run.figure(transistor, "rx_nf_db"), run.figure(model, "rx_nf_db")


def model_iip3(folder, header, card, centre=decks.F0, tone=decks.FIT_DBM[0], name=None):
    record = model_record(folder, header, card, tone, centre, name or f"two_tone_model_{label(centre, tone)}")
    return iip3(record, tone)


def model_iip3s(folder, header, card, centres=decks.CENTRES):
    return {centre: model_iip3(folder, header, card, centre) for centre in centres}

