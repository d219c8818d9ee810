from pendant_ramp import bench, operating


def leakage(corner):
    settled = operating.settled_vctrl(corner)
    netlist = operating.hold_free_netlist(corner)
    for state in ("hold", "pd"):
        current = operating.vctrl_leakage(corner, state, settled, netlist)
        print(f"{state}_leak_signed_fa = {current * 1e15:.4f}")
        print(f"{state}_leak_fa = {abs(current) * 1e15:.4f}")
    print(f"settled_vctrl_v = {settled:.6f}")


if __name__ == "__main__":
    bench.main(leakage, "leakage")
