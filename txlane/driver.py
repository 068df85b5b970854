"""tx_driver alone with its bias, channel and receiver, as the code search simulates it."""

from .lane import ROOT, VCC, VDD, code_nodes

TAPS = ["prep", "pren", "mainp", "mainn", "postp", "postn"]


def driver_call(codes, inputs):
    """The x line of tx_driver, with static or driven tap inputs."""
    nodes = list(inputs)
    nodes += code_nodes(codes.main, 7) + code_nodes(codes.pre, 5) + code_nodes(codes.post, 6)
    nodes += code_nodes(codes.replica(codes.main), 11) + code_nodes(codes.replica(codes.pre), 11)
    nodes += code_nodes(codes.replica(codes.post), 11) + code_nodes(codes.termination, 8)
    nodes += ["iref_main", "iref_pre", "iref_post", "iref_rmain", "iref_rpre", "iref_rpost", "sdo", "rep", VCC, VDD, "0", "vbn"]
    return "xdrv " + " ".join(nodes) + " tx_driver"


def common(setup):
    """Supplies, references, bias and the channel with its receiver, around one tx_driver."""
    channel = ROOT / "channel" / f"channel{setup.cable}.spice"
    lines = [f"tx_driver search, {setup.cable} ohm", f".include {setup.header}", f".include {setup.cells}",
             f".include {ROOT / 'spice' / 'tx_driver.spice'}", f".include {channel}",
             f"vvcc {VCC} 0 {{vcc}}", f"vvdd {VDD} 0 {{vdd}}", f"xbias iref_bias vbn {VCC} {VDD} 0 bias_gen"]
    lines += [f"i{name} {VDD} {name} 100u" for name in ("iref_bias", "iref_main", "iref_pre", "iref_post", "iref_rmain", "iref_rpre", "iref_rpost")]
    lines += [f"xchannel sdo rx channel{setup.cable}", f"rrx rx {VCC} {setup.cable}", "crx rx 0 250f"]
    return lines


def static_inputs(ones):
    """All three tap streams at one static bit, at data level through the 300 ohm of a selector's load."""
    high, low = "{vcc}", "{vcc-0.3}"
    lines = []
    for tap in ("pre", "main", "post"):
        bit = ones
        lines += [f"v{tap}p {tap}p_src 0 {high if bit else low}", f"v{tap}n {tap}n_src 0 {low if bit else high}",
                  f"r{tap}p {tap}p_src {tap}p 300", f"r{tap}n {tap}n_src {tap}n 300"]
    return lines

