import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from block.netlist import NetlistError, yosys_json  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REPEATERS = {"BUF_X4": ("A", "Y")}
OUTPUTS = {"Q", "Y", "S", "CO", "HI", "LO"}
SEQUENTIAL = {"DFFRN_X1", "SYNC2RN_X1", "RSTSYNC_X1"}


class Design:
    def __init__(self, module):
        self.ports = {}
        for name, port in module["ports"].items():
            for index, net in enumerate(port["bits"]):
                self.ports[net] = name if len(port["bits"]) == 1 else f"{name}[{index}]"
        self.cells = {}
        self.driver = {}
        self.loads = defaultdict(list)
        for name, cell in module["cells"].items():
            pins = {pin: bits[0] for pin, bits in cell["connections"].items() if bits}
            self.cells[name] = (cell["type"], pins)
            for pin, net in pins.items():
                if pin in OUTPUTS:
                    self.driver[net] = (name, pin)
                else:
                    self.loads[net].append((name, pin))

    def kind(self, instance):
        return self.cells[instance][0]

    def net(self, instance, pin):
        try:
            return self.cells[instance][1][pin]
        except KeyError:
            raise NetlistError(f"{instance} has no {pin} connection")

    def walk(self, net, onward):
        """The loads reached from net. onward(instance, pin) gives the nets to follow past a load, or None
        where the load ends the walk."""
        ends, todo, seen = [], [net], set()
        while todo:
            one = todo.pop()
            if one in seen:
                continue
            seen.add(one)
            for instance, pin in self.loads[one]:
                nets = onward(instance, pin)
                if nets is None:
                    ends.append((instance, pin))
                else:
                    todo += nets
        return ends

    def fanout(self, net):
        """The loads of a net, seen through repeaters."""
        def onward(instance, pin):
            repeater = REPEATERS.get(self.kind(instance))
            return [self.net(instance, repeater[1])] if repeater and pin == repeater[0] else None
        return self.walk(net, onward)

    def source(self, net):
        """The port or cell output that drives a net, seen back through repeaters."""
        for _ in range(len(self.cells) + 1):
            if net in self.ports:
                return self.ports[net]
            if net not in self.driver:
                raise NetlistError(f"net {net} has no driver")
            instance, pin = self.driver[net]
            repeater = REPEATERS.get(self.kind(instance))
            if not repeater:
                return f"{instance}.{pin}"
            net = self.net(instance, repeater[0])
        raise NetlistError(f"net {net} loops through repeaters")

    def cone_reaches_only(self, net, target):
        """Whether every path from net through gates ends at the pin target."""
        def onward(instance, pin):
            outputs = [net for output, net in self.cells[instance][1].items() if output in OUTPUTS]
            if (instance, pin) == target or self.kind(instance) in SEQUENTIAL or not outputs:
                return None
            return outputs
        return all(end == target for end in self.walk(net, onward))


def read(netlist, liberty, top):
    data = yosys_json(netlist, liberty, top, "write_json {out}")
    try:
        return Design(data["modules"][top])
    except (KeyError, TypeError) as error:
        raise NetlistError(f"no module {top} in yosys's netlist: {error}")


def check(design, reset, clocks, flag, flag_clock, flag_to):
    """Findings, one line each; an empty list passes."""
    findings = []

    # RESET
    synchronisers = {}
    reset_nets = [net for net, name in design.ports.items() if name == reset]
    if len(reset_nets) != 1:
        raise NetlistError(f"no port {reset}")
    for instance, pin in design.fanout(reset_nets[0]):
        if design.kind(instance) != "RSTSYNC_X1" or pin != "RN":
            findings.append(f"reset: {reset} reaches {instance}.{pin} ({design.kind(instance)}), not a RSTSYNC_X1 RN")
            continue
        clock = design.source(design.net(instance, "CLK"))
        if clock in synchronisers:
            findings.append(f"reset: {instance} and {synchronisers[clock]} both take {clock}")
        synchronisers[clock] = instance
    for clock in clocks:
        if clock not in synchronisers:
            findings.append(f"reset: no RSTSYNC_X1 on {clock} takes {reset}")
    for clock, instance in sorted(synchronisers.items()):
        for load, pin in design.fanout(design.net(instance, "Q")):
            if pin != "RN":
                findings.append(f"reset: {instance}.Q reaches {load}.{pin}, not a clear")
            elif design.source(design.net(load, "CLK")) != clock:
                findings.append(f"reset: {instance}.Q ({clock}) clears {load}, clocked by "
                                f"{design.source(design.net(load, 'CLK'))}")

    # FLAG
    registers = [name for name in design.cells if name == flag or name.startswith(flag + "$")]
    if len(registers) != 1:
        findings.append(f"flag: {len(registers)} registers named {flag}")
        return findings
    register = registers[0]
    if design.kind(register) != "DFFRN_X1":
        findings.append(f"flag: {register} is a {design.kind(register)}")
        return findings
    if design.source(design.net(register, "CLK")) != flag_clock:
        findings.append(f"flag: {register} is clocked by {design.source(design.net(register, 'CLK'))}")
    taken = 0
    for instance, pin in design.fanout(design.net(register, "Q")):
        if design.kind(instance) == "SYNC2RN_X1" and pin == "D":
            taken += 1
            clock = design.source(design.net(instance, "CLK"))
            if clock != flag_to:
                findings.append(f"flag: {instance} is clocked by {clock}, not {flag_to}")
            clear = design.source(design.net(instance, "RN"))
            if clear != f"{synchronisers.get(flag_to)}.Q":
                findings.append(f"flag: {instance}.RN comes from {clear}, not {flag_to}'s RSTSYNC_X1")
        else:
            outputs = [net for output, net in design.cells[instance][1].items() if output in OUTPUTS]
            if design.kind(instance) in SEQUENTIAL or not outputs or not all(
                    design.cone_reaches_only(net, (register, "D")) for net in outputs):
                findings.append(f"flag: {register}.Q reaches {instance}.{pin} ({design.kind(instance)}) "
                                f"outside its own toggle and the synchroniser")
    if taken != 1:
        findings.append(f"flag: {register}.Q reaches {taken} SYNC2RN_X1 D pins")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the reset and flag crossings of the front end at SYNC2RN_X1 and RSTSYNC_X1.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/block/dds_front_final.v")
    parser.add_argument("--lib", type=Path, default=ROOT / "lib/dds11t_typ_1p20V_25C.lib")
    parser.add_argument("--top", default="dds_front")
    args = parser.parse_args(argv)
    try:
        design = read(args.netlist, args.lib, args.top)
        findings = check(design, "rst_n", ["clk", "cfg_clk"], "cfg_flag", "cfg_clk", "clk")
    except NetlistError as error:
        print(f"crossing_cells: {error}", file=sys.stderr)
        return 1
    for finding in findings:
        print(f"crossing_cells: {finding}", file=sys.stderr)
    if findings:
        print(f"crossing_cells: FAIL, {len(findings)} findings in {args.netlist}", file=sys.stderr)
        return 1
    print(f"crossing_cells: PASS, rst_n reaches only RSTSYNC_X1 RN pins, one on each clock, and cfg_flag enters clk "
          f"only at one SYNC2RN_X1 D in {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
