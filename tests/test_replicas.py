import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# How th_top closes th_open's pairs and how the decks tie its controls in track with code 64
TIES = {"vss": "0", "fbp": "voutp", "fbn": "voutn", "chp": "voutp", "chn": "voutn", "acmo": "acm", "acmi": "acm",
        "lcmo": "lcm", "lcmi": "lcm", "ssp": "sp", "ssn": "sn", "cal": "lo", "cmp_clk": "lo", "cmp_swap": "lo",
        "trim6": "hi", "trim5": "lo", "trim4": "lo", "trim3": "lo", "trim2": "lo", "trim1": "lo", "trim0": "lo"}
DECKS = ["benches/model_paths.sp", "benches/blocks/power_split.sp"]


def elements(text):
    """Instances and capacitors by name, their continuation lines joined, lower case."""
    joined = []
    for line in text.lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return {words[0]: words[1:] for words in (line.split() for line in joined) if words[0][0] in "xc"}


def ammeters(text):
    """Nets joined by 0 V sources, each mapped to the one that th_open names."""
    joined = {}
    for words in (line.split() for line in text.lower().splitlines()):
        if len(words) == 4 and words[0].startswith("v") and words[3] == "0":
            joined[words[2]] = words[1]
    return joined


def channel():
    text = (ROOT / "spice/th_open.sp").read_text()
    body = text[text.lower().index("\n", text.lower().index(".subckt")):text.lower().index(".ends")]
    return {name: [TIES.get(net, net) for net in nodes] for name, nodes in elements(body).items()}


class Replicas(unittest.TestCase):
    """The decks that rebuild th_open with ammeters must keep its blocks and nets."""

    def test_decks_keep_the_channel(self):
        expected = channel()
        self.assertGreater(len(expected), 10)
        for deck in DECKS:
            text = (ROOT / deck).read_text()
            joined = ammeters(text)
            found = {name: [joined.get(net, net) for net in nodes] for name, nodes in elements(text).items()}
            for name, nodes in expected.items():
                with self.subTest(deck=deck, element=name):
                    self.assertIn(name, found)
                    self.assertEqual(found[name], nodes)

    def test_hold_capacitor_replica(self):
        """The paths deck's one side of C_H has the core's units, so the model's C_H follows a resize."""
        core = elements((ROOT / "spice/th_core.sp").read_text())
        units = sorted(" ".join(words[2:]).split(";")[0].split() for name, words in core.items() if name.startswith("xc1"))
        self.assertEqual(len(units), 4)
        replica = elements((ROOT / DECKS[0]).read_text())
        found = sorted(" ".join(words[2:]).split(";")[0].split() for name, words in replica.items() if name.startswith("xch"))
        self.assertEqual(found, units)

    def test_a_moved_net_is_seen(self):
        text = (ROOT / DECKS[0]).read_text().replace("Xmfb2 mfbp mfbn a2n a2p", "Xmfb2 mfbp mfbn a2p a2n")
        joined = ammeters(text)
        found = {name: [joined.get(net, net) for net in nodes] for name, nodes in elements(text).items()}
        self.assertNotEqual(found["xmfb2"], channel()["xmfb2"])


if __name__ == "__main__":
    unittest.main()
