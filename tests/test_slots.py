"""The slot server: grants by priority, never more than its count, and slots given back by closing or dying."""

import os
import signal
import socket
import subprocess
import sys
import tempfile
import threading
import time
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import slots  # noqa: E402

HOLDER = """
import sys
sys.path.insert(0, sys.argv[1])
import slots
with slots.slot(float(sys.argv[2])) as number:
    print("held", number, flush=True)
    sys.stdin.read()
"""


class Server(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.base = Path(temporary.name)
        self.pool = self.base / "pool"
        self.threads = []
        self.addCleanup(self.join_threads)

    def start(self, count, *options):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/slots.py"), "serve", str(self.pool), str(count), *options],
                              capture_output=True, text=True, timeout=10)
        self.assertEqual(done.returncode, 0, done.stderr)
        pid = int(done.stdout)
        self.addCleanup(self.stop, pid)
        environment = mock.patch.dict(os.environ, {slots.VARIABLE: str(self.pool)})
        environment.start()
        self.addCleanup(environment.stop)

    def stop(self, pid):
        try:
            os.kill(pid, signal.SIGTERM)
        except ProcessLookupError:
            pass

    def join_threads(self):
        for thread in self.threads:
            thread.join(5)

    def settle(self, held, waiting):
        """Waits until the server holds and queues exactly these counts."""
        for _ in range(1000):
            found = slots.status(self.pool)
            if (found["held"], found["waiting"]) == (held, waiting):
                return
            time.sleep(0.002)
        self.fail(f"the server has {found}, not {held} held and {waiting} waiting")

    def waiter(self, priority, name, order, errors):
        def run():
            try:
                with slots.slot(priority):
                    order.append(name)
            except slots.SlotError as error:
                errors.append(str(error))

        thread = threading.Thread(target=run)
        thread.start()
        self.threads.append(thread)
        return thread

    def holder(self, priority):
        process = subprocess.Popen([sys.executable, "-c", HOLDER, str(ROOT / "scripts"), str(priority)],
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
        self.addCleanup(process.communicate, timeout=5)
        self.addCleanup(process.kill)
        return process

    def test_waiting_runs_go_by_priority_then_arrival(self):
        self.start(2)
        first, _ = slots.take(self.pool, 0)
        second, _ = slots.take(self.pool, 0)
        order, errors = [], []
        for index, priority in enumerate([1, 3, 2, 3, 1]):
            self.waiter(priority, index, order, errors)
            self.settle(2, index + 1)
        self.assertEqual(order, [])

        # One slot stays held, so the waiting runs take the other one at a time.
        first.close()
        self.join_threads()
        self.assertEqual(order, [1, 3, 2, 0, 4])
        self.assertEqual(errors, [])
        self.settle(1, 0)
        second.close()
        self.settle(0, 0)

    def test_never_more_than_the_count(self):
        self.start(2)
        held, peak, lock = [0], [0], threading.Lock()
        release = threading.Event()

        def run():
            with slots.slot(1):
                with lock:
                    held[0] += 1
                    peak[0] = max(peak[0], held[0])
                release.wait(5)
                with lock:
                    held[0] -= 1

        for _ in range(5):
            thread = threading.Thread(target=run)
            thread.start()
            self.threads.append(thread)
        self.settle(2, 3)
        release.set()
        self.join_threads()
        self.assertEqual(peak[0], 2)
        self.settle(0, 0)

    def test_a_run_that_dies_gives_its_slot_back(self):
        self.start(1)
        holding = self.holder(1)
        self.assertEqual(holding.stdout.readline().split(), ["held", "0"])
        order, errors = [], []
        self.waiter(2, "waiter", order, errors)
        self.settle(1, 1)
        waiting = self.holder(9)
        self.settle(1, 2)

        waiting.kill()
        self.settle(1, 1)
        holding.kill()
        self.join_threads()
        self.assertEqual(order, ["waiter"])
        self.assertEqual(errors, [])
        self.settle(0, 0)

    def test_gathering_lets_a_later_long_run_go_first(self):
        self.start(1, "--gather", "0.3")
        order, errors = [], []
        self.waiter(1, "short", order, errors)
        self.settle(0, 1)
        self.waiter(4, "long", order, errors)
        self.join_threads()
        self.assertEqual(order, ["long", "short"])

    def test_hand_run_holds_no_slot(self):
        self.start(1)
        with mock.patch.dict(os.environ, {}, clear=True):
            with slots.slot(4) as number:
                self.assertIsNone(number)
                self.assertEqual(slots.status(self.pool)["held"], 0)

    def test_bad_priority_is_refused(self):
        self.start(1)
        connection = socket.socket(socket.AF_UNIX, socket.SOCK_STREAM)
        connection.connect(slots.address(self.pool))
        connection.sendall(b"long\n")
        self.assertTrue(slots.read_line(connection).startswith("error"))
        connection.close()
        with self.assertRaises(slots.SlotError):
            with slots.slot(float("nan")):
                pass
        self.settle(0, 0)


class NoServer(unittest.TestCase):
    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.pool = Path(temporary.name)

    def check_refused(self):
        with mock.patch.dict(os.environ, {slots.VARIABLE: str(self.pool)}):
            with self.assertRaisesRegex(slots.SlotError, "no slot server answers"):
                with slots.slot(4):
                    self.fail("ran without a slot")

    def test_empty_folder_fails(self):
        self.check_refused()

    def test_stale_socket_fails(self):
        stale = socket.socket(socket.AF_UNIX, socket.SOCK_STREAM)
        stale.bind(slots.address(self.pool))
        stale.close()
        self.check_refused()

    def test_pool_of_no_slots_is_refused(self):
        done = subprocess.run([sys.executable, str(ROOT / "scripts/slots.py"), "serve", str(self.pool), "0"],
                              capture_output=True, text=True, timeout=10)
        self.assertEqual(done.returncode, 1)
        self.assertIn("at least one slot", done.stderr)


if __name__ == "__main__":
    unittest.main()
