import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests/cases"
FAKE = str(CASES / "fake_ngspice.py")


def deck_run(environment):
    with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, environment):
        text = measure.run_deck(folder, "channel", "title\n.end\n", FAKE)
        written = (Path(folder) / "channel.sp").read_text()
        kept = (Path(folder) / "channel.log").read_text()
    return text, written, kept


class RunDeck(unittest.TestCase):
    def test_log_is_returned_and_kept(self):
        text, written, kept = deck_run({"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_channel.log")})
        self.assertEqual(written, "title\n.end\n")
        self.assertEqual(text, (CASES / "trim_channel.log").read_text())
        self.assertTrue(kept.startswith(text))

    def test_error_stream_is_kept_apart(self):
        text, _, kept = deck_run({"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_channel.log"),
                                  "FAKE_NGSPICE_STDERR": "Warning: a note on the error stream\n"})
        self.assertNotIn("error stream", text)
        self.assertTrue(kept.endswith("Warning: a note on the error stream\n"))

    def test_error_on_the_error_stream_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "fatal"):
            deck_run({"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_channel.log"), "FAKE_NGSPICE_STDERR": "fatal: out of memory\n"})

    def test_exit_code_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "ended with code 1"):
            deck_run({"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_channel.log"), "FAKE_NGSPICE_EXIT": "1"})

    def test_error_line_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "no such vector"):
            deck_run({"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_ngspice_error.log")})

    def test_transient_fallback_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "Transient op started"):
            deck_run({"FAKE_NGSPICE_CHANNEL": str(CASES / "trim_transient_op.log")})

    def test_small_time_step_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "step.log"
            log.write_text("Doing analysis at TEMP = 27\nError: timestep too small; time = 1e-9\n")
            with self.assertRaisesRegex(measure.MeasureError, "timestep too small"):
                deck_run({"FAKE_NGSPICE_CHANNEL": str(log)})

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                measure.run_deck(folder, "channel", "title\n.end\n", str(Path(folder) / "no_such_ngspice"))


if __name__ == "__main__":
    unittest.main()
