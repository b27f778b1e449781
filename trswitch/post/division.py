from ..measure import stack
from . import F0, plot

# last five cycles, long after the coil and the arm networks have taken the tone
CYCLES = 5


def shares(name, arm):
    data = plot(name)
    nodes = [data[f"v(xdut.{arm}.n{index})"] for index in range(4)]
    return stack.stack_shares(data["time"], nodes, F0, cycles=CYCLES)


def main():
    values = shares("division.raw", "xarx")
    for index, share in enumerate(values, start=1):
        print(f"share_m{index} = {share:.4f}")
    print(f"worst_share = {max(values):.4f}")

    # the tx arm takes the tone from its own port while off
    worst = 0.0
    for mode in ("rx", "isolation"):
        values = shares(f"division_{mode}.raw", "xatx")
        for index, share in enumerate(values, start=1):
            print(f"tx_{mode}_share_m{index} = {share:.4f}")
        worst = max(worst, max(values))
    print(f"tx_worst_share = {worst:.4f}")
