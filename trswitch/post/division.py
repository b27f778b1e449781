from ..measure import stack
from . import F0, plot

NODES = [f"v(xdut.xarx.n{index})" for index in range(4)]

# last five cycles, long after the coil and the arm networks have taken the tone
CYCLES = 5


def main():
    data = plot("division.raw")
    time = data["time"]
    nodes = [data[name] for name in NODES]

    shares = stack.stack_shares(time, nodes, F0, cycles=CYCLES)
    for index, share in enumerate(shares, start=1):
        print(f"share_m{index} = {share:.4f}")
    print(f"worst_share = {stack.worst_share(time, nodes, F0, cycles=CYCLES):.4f}")
