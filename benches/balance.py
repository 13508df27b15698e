"""p/n capacitance balance of a drawn cell"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from natdsm import balance, netlist  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="p/n capacitance balance of a drawn cell's netlist")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="integrator1")
    args = parser.parse_args(argv)
    if not args.netlist:
        raise netlist.NetlistError("no netlist given and SIGNOFF_NETLIST is not set")

    # Read the cell's capacitors
    with open(args.netlist) as handle:
        text = handle.read()
    _, body = netlist.subcircuit(text, args.cell)
    capacitors = netlist.capacitors(body)
    if not capacitors:
        raise netlist.NetlistError(f"{args.netlist}: {args.cell} holds no capacitors, so it is not an extraction")
    print(f"balance: {args.cell}: {len(capacitors)} capacitors from {args.netlist}", flush=True)

    # One line a pair
    rows = balance.report(capacitors)
    if not rows:
        raise netlist.NetlistError(f"{args.cell}: no differential pair found")
    print(f"{'pair':>12} {'p fF':>8} {'n fF':>8} {'diff fF':>8} {'diff %':>7}  worst third-net coupling (p, n fF)")
    for row in rows:
        third = "-"
        if row["coupling_net"]:
            a, b = row["coupling_ff"]
            third = f"{row['coupling_net']} ({a:.1f}, {b:.1f})"
        print(f"{row['p'] + '/' + row['n']:>12} {row['p_ff']:8.1f} {row['n_ff']:8.1f} "
              f"{row['difference_ff']:8.2f} {row['difference_pct']:7.2f}  {third}")

    # Worst pair of each class, and the worst coupling against its allowance
    large = [row["difference_pct"] for row in rows if row["large"]]
    small = [row["difference_ff"] for row in rows if not row["large"]]
    if not large or not small:
        raise netlist.NetlistError(f"{args.cell}: pairs over and under {balance.LARGE_FF:g} fF are both expected")
    print(f"balance_large_pct = {max(large):.3f}")
    print(f"balance_small_ff = {max(small):.3f}")
    print(f"balance_coupling_ratio = {max(row['coupling_excess'] for row in rows):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, netlist.NetlistError) as error:
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
