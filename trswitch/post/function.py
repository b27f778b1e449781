from ..measure import loss, tones
from ..measure.error import MeasureError
from . import F0, edges, plot, window


def main():
    data = plot("function.raw")
    time = data["time"]
    rising, falling = edges(time, data["v(gate_tx)"])
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"expected one tx window, found {len(rising)} rising and {len(falling)} falling edges")
    span = 24 / F0

    def level(node, end):
        return tones.amplitude(*window(time, data[node], end, span), F0, cycles=20)

    tx_loss = loss.path_loss_db(level("v(tx_source)", falling[0]), level("v(ant)", falling[0]))
    rx_loss = loss.path_loss_db(level("v(ant_source)", time[-1]), level("v(rx)", time[-1]))
    print(f"tx_loss_db = {tx_loss:.4f}")
    print(f"rx_loss_db = {rx_loss:.4f}")
    print(f"worst_loss_db = {loss.worse_loss_db(tx_loss, rx_loss):.4f}")
