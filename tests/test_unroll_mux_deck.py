"""Tap loads of the unroll_mux deck."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "decks" / "unroll_mux.sp"
SUMMER = ROOT / "spice" / "dfe_summer.sp"
SLICE = ROOT / "spice" / "rx_slice.sp"

# Devices of the summer that load the tap nets
TAP_DEVICES = re.compile(r"^N(sign|mux|sw)[23]_")


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt(text, name):
    """Ports and body lines of one .subckt."""
    lines = joined_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if word != "params:" and "=" not in word]
            end = next(i for i in range(index, len(lines)) if lines[i].lower().startswith(".ends"))
            return ports, lines[index + 1:end]
    raise AssertionError(f"no subckt {name}")


def tap_devices(body):
    """Tap select and switch devices by name, each with its nodes and sizes."""
    return {line.split()[0]: " ".join(line.split()[1:]) for line in body if TAP_DEVICES.match(line)}


def instance_nets(lines, instance, ports):
    """Net of each port of one instance, by port name."""
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0] == instance:
            assert len(words) == len(ports) + 2, f"{instance} has {len(words) - 2} nets for {len(ports)} ports"
            return dict(zip(ports, words[1:-1]))
    raise AssertionError(f"no instance {instance}")


def test_deck_copies_the_summer_tap_devices():
    print("comparing the deck's tap load with spice/dfe_summer.sp")
    _, summer = subckt(SUMMER.read_text(), "dfe_summer")
    _, copy = subckt(DECK.read_text(), "summer_taps")
    wanted = tap_devices(summer)
    assert len(wanted) == 24
    assert tap_devices(copy) == wanted


def test_deck_wires_the_taps_like_the_slice():
    print("comparing the deck's tap wiring with spice/rx_slice.sp")
    summer_ports, _ = subckt(SUMMER.read_text(), "dfe_summer")
    copy_ports, _ = subckt(DECK.read_text(), "summer_taps")
    _, slice_body = subckt(SLICE.read_text(), "rx_slice")
    deck = joined_lines(DECK.read_text())
    for side in ("e", "o"):
        placed = instance_nets(slice_body, f"xsum_{side}", summer_ports)
        copied = instance_nets(deck, f"Xsum_{side}", copy_ports)
        for pin in ("d2", "d2b", "d3", "d3b"):
            assert copied[pin] == placed[pin], f"{pin} of the {side} summer"


@pytest.mark.parametrize("net", ["l_e", "lb_e", "l_o", "lb_o", "m_e", "mb_e", "m_o", "mb_o"])
def test_every_tap_net_carries_the_table_wire(net):
    loads = [line for line in joined_lines(DECK.read_text())
             if line.startswith("C") and line.split()[1] == net and line.split()[2] == "vss"]
    assert [line.split()[3] for line in loads] == [f"{{wire_{net}*cfac*wlf}}"]


def test_a_changed_switch_is_caught():
    text = DECK.read_text().replace("Nsw2_p out_p tap2_gate_p tap2_source vss nmos_slvt l=20n nfin=40",
                                    "Nsw2_p out_p tap2_gate_p tap2_source vss nmos_slvt l=20n nfin=24")
    assert text != DECK.read_text()
    _, summer = subckt(SUMMER.read_text(), "dfe_summer")
    _, copy = subckt(text, "summer_taps")
    assert tap_devices(copy) != tap_devices(summer)


def test_a_missing_subckt_fails():
    with pytest.raises(AssertionError):
        subckt("* empty deck\n.end\n", "summer_taps")
