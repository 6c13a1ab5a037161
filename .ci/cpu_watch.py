"""CI cost watcher"""
import argparse
import os
import signal
import sys

NAME = "ngspice"
INTERVAL = 2.0
TICK = os.sysconf("SC_CLK_TCK")


def read_run(pid):
    """Start and CPU seconds of an ngspice process, None for any other."""
    with open(f"/proc/{pid}/stat") as file:
        stat = file.read()
    # Split after the last parenthesis, since the command name may hold spaces
    command = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    if command != NAME:
        try:
            command = os.path.basename(os.readlink(f"/proc/{pid}/exe"))
        except OSError:
            return None
        if command != NAME:
            return None
    # Read fields 14, 15 and 22 of the stat line, counted from the pid
    seconds = (int(fields[11]) + int(fields[12])) / TICK
    return int(fields[19]), seconds


def descends(pid, ancestor):
    """Whether a process has the given ancestor."""
    while pid > 1:
        with open(f"/proc/{pid}/stat") as file:
            stat = file.read()
        pid = int(stat[stat.rindex(")") + 2:].split()[1])
        if pid == ancestor:
            return True
    return False


def describe(pid):
    """Working folder and deck of a process."""
    try:
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        folder = "unknown folder"
    try:
        with open(f"/proc/{pid}/cmdline", "rb") as file:
            words = file.read().decode(errors="replace").split("\0")
    except OSError:
        words = []
    decks = [word for word in words[1:] if word and not word.startswith("-")]
    return folder, decks[-1] if decks else "no deck"


def poll(runs, ancestor):
    """Largest CPU time seen of every ngspice process below the ancestor, updated from /proc."""
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            found = read_run(entry)
            if found is None:
                continue
            start, seconds = found
            key = (int(entry), start)
            if key not in runs:
                # Skip the ngspice runs of other jobs on the same machine
                if not descends(int(entry), ancestor):
                    continue
                runs[key] = [seconds, *describe(entry)]
            runs[key][0] = max(runs[key][0], seconds)
        except (FileNotFoundError, ProcessLookupError):
            # Skip a process that ended while being read
            continue


def write(runs, path):
    """Runs written longest first, replacing the file in one step."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    rows = sorted(((seconds, pid, folder, deck) for (pid, _), (seconds, folder, deck) in runs.items()), reverse=True)
    with open(path + ".part", "w") as file:
        file.write("cpu_seconds\tpid\tfolder\tdeck\n")
        for seconds, pid, folder, deck in rows:
            file.write(f"{seconds:.2f}\t{pid}\t{folder}\t{deck}\n")
    os.replace(path + ".part", path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="file for the CPU time of each ngspice run")
    arguments = parser.parse_args()

    # Check that /proc can be read
    try:
        os.listdir("/proc")
        read_run("self")
    except OSError as error:
        sys.exit(f"cpu_watch: cannot read /proc: {error}")

    # Take SIGTERM as a queued signal so that a stop never breaks a write
    signal.pthread_sigmask(signal.SIG_BLOCK, [signal.SIGTERM])
    parent = os.getppid()
    runs = {}
    print(f"cpu_watch: watching the {NAME} runs below process {parent} every {INTERVAL:.0f} s, writing {arguments.output}", flush=True)

    # Poll until told to stop or orphaned
    # A run that ends between two polls loses at most 2 s of CPU, small beside a 45 min limit
    while True:
        poll(runs, parent)
        write(runs, arguments.output)
        if signal.sigtimedwait([signal.SIGTERM], INTERVAL) is not None:
            break
        if os.getppid() != parent:
            sys.exit("cpu_watch: the CI script has gone, stopping")

    # Take a last poll and report
    poll(runs, parent)
    write(runs, arguments.output)
    longest = max((seconds for seconds, _, _ in runs.values()), default=0.0)
    print(f"cpu_watch: {NAME} runs seen: {len(runs)}, longest {longest:.1f} s of CPU", flush=True)


if __name__ == "__main__":
    main()
