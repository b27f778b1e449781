from ..measure import loss
from ..measure.error import MeasureError
from . import edges, level, plot, view_corner


def main():
    data = plot("function.raw")
    view_corner(data)
    time = data["time"]
    rising, falling = edges(time, data["v(gate_tx)"])
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"expected one tx window, found {len(rising)} rising and {len(falling)} falling edges")
    tx, rx = falling[0], time[-1]
    tx_loss = loss.path_loss_db(level(time, data["v(tx_source)"], tx), level(time, data["v(ant)"], tx))
    rx_loss = loss.path_loss_db(level(time, data["v(ant_source)"], rx), level(time, data["v(rx)"], rx))
    print(f"tx_loss_db = {tx_loss:.4f}")
    print(f"rx_loss_db = {rx_loss:.4f}")
    print(f"worst_loss_db = {loss.worse_loss_db(tx_loss, rx_loss):.4f}")
