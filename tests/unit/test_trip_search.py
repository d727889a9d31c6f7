import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent.parent
SEARCH = ROOT / "benches" / "logic" / "trip_search.sv"
BENCH = ROOT / "tests" / "cases" / "trip_search_tb.sv"
ERRORS = re.compile(r"^errors = (\d+)$", re.MULTILINE)


def run_bench(search_source):
    """Errors that the trip-search testbench counts for one version of the search."""
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "bench.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(search_source)],
                       check=True, capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = ERRORS.findall(done.stdout)
    if len(found) != 1:
        raise AssertionError(f"no single error count in the bench output:\n{done.stdout[-500:]}")
    return int(found[0])


class TripSearch(unittest.TestCase):

    def variant(self, old, new):
        text = SEARCH.read_text()
        self.assertIn(old, text)
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = Path(folder) / "trip_search.sv"
        path.write_text(text.replace(old, new))
        return path

    def test_brackets_every_trip_of_both_spans(self):
        self.assertEqual(run_bench(SEARCH), 0)

    def test_swapped_decision_is_caught(self):
        swapped = self.variant("assign kept = hit ? level : level - trial;",
                               "assign kept = hit ? level - trial : level;")
        self.assertGreater(run_bench(swapped), 0)

    def test_fine_span_twice_as_wide_is_caught(self):
        doubled = self.variant("FIRST_FINE = 10'd64;", "FIRST_FINE = 10'd128;")
        self.assertGreater(run_bench(doubled), 0)


if __name__ == "__main__":
    unittest.main()
