#!/usr/bin/env python3
"""A machine-wide pool of simulator slots, granted longest run first by a server on a Unix socket."""

import argparse
import math
import os
import selectors
import signal
import socket
import sys
import time
import traceback
from contextlib import contextmanager
from pathlib import Path

VARIABLE = "ZINMNC_SLOTS"
SOCKET = "socket"
LOG = "server.log"
DEFAULT = 0

# A request or an answer is one short line.
LINE = 64


class SlotError(Exception):
    pass


def active():
    return bool(os.environ.get(VARIABLE))


def address(folder):
    return str(Path(folder) / SOCKET)


def connect(folder):
    path = address(folder)
    connection = socket.socket(socket.AF_UNIX, socket.SOCK_STREAM)
    try:
        connection.connect(path)
    except OSError as error:
        connection.close()
        raise SlotError(f"no slot server answers at {path} ({VARIABLE} is set): {error.strerror or error}") from None
    return connection


def read_line(connection):
    """One answer line from the server, or '' if it closed first."""
    data = b""
    for _ in range(LINE):
        chunk = connection.recv(LINE)
        if not chunk:
            return ""
        data += chunk
        if b"\n" in data:
            return data.split(b"\n")[0].decode(errors="replace")
    raise SlotError("the slot server sent an overlong line")


def take(folder, priority):
    """A connection that holds a slot, once the server has granted one."""
    connection = connect(folder)
    try:
        connection.sendall(f"{priority!r}\n".encode())
        answer = read_line(connection)
    except OSError as error:
        connection.close()
        raise SlotError(f"the slot server at {address(folder)} failed: {error.strerror or error}") from None
    words = answer.split()
    if words[:1] != ["granted"] or len(words) != 2:
        connection.close()
        raise SlotError(f"the slot server at {address(folder)} granted no slot: {answer or 'it closed the connection'}")
    return connection, int(words[1])


@contextmanager
def slot(priority=DEFAULT):
    """Holds one slot of the pool while the block runs, and nothing without a pool.

    A longer run asks with a higher priority.
    """
    if not math.isfinite(priority):
        raise SlotError(f"priority {priority} is not a finite number")
    if not active():
        yield None
        return
    connection, number = take(os.environ[VARIABLE], priority)
    try:
        yield number
    finally:
        connection.close()


def status(folder):
    """Slots held, runs waiting and the pool's size."""
    connection = connect(folder)
    try:
        connection.sendall(b"status\n")
        words = read_line(connection).split()
    except OSError as error:
        raise SlotError(f"the slot server at {address(folder)} failed: {error.strerror or error}") from None
    finally:
        connection.close()
    if len(words) != 6 or words[0::2] != ["held", "waiting", "count"]:
        raise SlotError(f"the slot server at {address(folder)} gave no status")
    return {words[index]: int(words[index + 1]) for index in (0, 2, 4)}


class Client:
    def __init__(self, connection, arrival):
        self.connection = connection
        self.arrival = arrival
        self.data = b""
        self.priority = None
        self.slot = None


class Server:
    def __init__(self, folder, count, gather=0.0, log=sys.stderr):
        if count < 1:
            raise SlotError("a pool needs at least one slot")
        self.count = count
        self.gather = gather
        self.log = log
        self.free = list(range(count))
        self.waiting = []
        self.arrivals = 0
        self.first_request = None
        Path(folder).mkdir(parents=True, exist_ok=True)
        self.path = address(folder)
        Path(self.path).unlink(missing_ok=True)
        self.listener = socket.socket(socket.AF_UNIX, socket.SOCK_STREAM)
        try:
            self.listener.bind(self.path)
        except OSError as error:
            raise SlotError(f"cannot listen at {self.path}: {error.strerror or error}") from None
        self.listener.listen(128)
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.listener, selectors.EVENT_READ)

    def note(self, text):
        held = self.count - len(self.free)
        print(f"{time.strftime('%H:%M:%S')} {text}, {held} held, {len(self.waiting)} waiting", file=self.log, flush=True)

    def serve(self):
        # The server waits on its clients for as long as CI runs, and CI stops it.
        while True:
            left = self.gathering()
            for key, _ in self.selector.select(left if left and self.waiting else None):
                if key.fileobj is self.listener:
                    self.accept()
                else:
                    self.receive(key.data)
            self.grant()

    def gathering(self):
        """Seconds left before the first grant, 0 once grants may go."""
        if self.gather <= 0:
            return 0.0
        if self.first_request is None:
            return self.gather
        return max(0.0, self.first_request + self.gather - time.monotonic())

    def accept(self):
        connection, _ = self.listener.accept()
        self.arrivals += 1
        self.selector.register(connection, selectors.EVENT_READ, Client(connection, self.arrivals))

    def receive(self, client):
        try:
            chunk = client.connection.recv(LINE)
        except OSError:
            chunk = b""
        if not chunk:
            self.drop(client)
            return
        if client.priority is not None or client.slot is not None:
            return
        client.data += chunk
        if b"\n" not in client.data:
            if len(client.data) > LINE:
                self.refuse(client, "overlong request")
            return
        request = client.data.split(b"\n")[0].decode(errors="replace").strip()
        if request == "status":
            self.answer(client, f"held {self.count - len(self.free)} waiting {len(self.waiting)} count {self.count}")
            self.drop(client)
            return
        try:
            priority = float(request)
        except ValueError:
            priority = math.nan
        if not math.isfinite(priority):
            self.refuse(client, f"priority {request!r} is not a number")
            return
        client.priority = priority
        self.waiting.append(client)
        if self.first_request is None:
            self.first_request = time.monotonic()

    def answer(self, client, text):
        try:
            client.connection.sendall(f"{text}\n".encode())
            return True
        except OSError:
            return False

    def refuse(self, client, reason):
        self.answer(client, f"error {reason}")
        self.drop(client)

    def drop(self, client):
        self.selector.unregister(client.connection)
        client.connection.close()
        if client in self.waiting:
            self.waiting.remove(client)
        if client.slot is not None:
            self.free.append(client.slot)
            self.free.sort()
            self.note(f"slot {client.slot} returned")

    def grant(self):
        # Grants wait for the gathering time after the first request, so that the first runs to
        # arrive do not take every slot before the longest ones have asked.
        if self.gathering():
            return
        for _ in range(len(self.waiting)):
            if not self.free or not self.waiting:
                return
            client = min(self.waiting, key=lambda waiting: (-waiting.priority, waiting.arrival))
            self.waiting.remove(client)
            client.slot = self.free.pop(0)
            if self.answer(client, f"granted {client.slot}"):
                self.note(f"slot {client.slot} granted at priority {client.priority:g}")
            else:
                self.drop(client)


class Stopped(Exception):
    pass


def stop(*_):
    raise Stopped


def serve(folder, count, gather):
    """Listens, then leaves the server running in a child process and returns its pid.

    The caller gets the pid only once the socket listens, so no run can find it missing.
    """
    server = Server(folder, count, gather)
    pid = os.fork()
    if pid:
        return pid

    log = open(Path(folder) / LOG, "w", buffering=1)
    os.dup2(os.open(os.devnull, os.O_RDONLY), 0)
    os.dup2(log.fileno(), 1)
    os.dup2(log.fileno(), 2)
    server.log = log
    signal.signal(signal.SIGTERM, stop)
    code = 1
    try:
        server.note(f"serving {count} slots")
        server.serve()
    except Stopped:
        server.note("stopped")
        code = 0
    except Exception:
        traceback.print_exc()
    finally:
        Path(server.path).unlink(missing_ok=True)
    os._exit(code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    start = commands.add_parser("serve", help="start a server in the background and print its pid")
    start.add_argument("folder")
    start.add_argument("count", type=int)
    start.add_argument("--gather", type=float, default=0.0, help="seconds from the first request to the first grant")
    ask = commands.add_parser("status", help="print the slots held and the runs waiting")
    ask.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        if args.command == "serve":
            print(serve(args.folder, args.count, args.gather), flush=True)
        else:
            print(" ".join(f"{name} {value}" for name, value in status(args.folder).items()))
    except SlotError as error:
        print(f"slots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
