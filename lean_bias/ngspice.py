import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from .benches import spiceinit

ERROR_LINE = re.compile(r"^[ \t]*(error|fatal)\b.*|^.*could not find a valid modelname.*|"
                        r"^.*aborted.*|^.*is not available or has zero length.*", re.I | re.M)


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    folder: str


def run(job):
    """Run one deck in its own folder with one thread; the log on success."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not installed")
    os.makedirs(job.folder, exist_ok=True)
    with open(os.path.join(job.folder, "run.sp"), "w") as fh:
        fh.write(job.deck)
    env = spiceinit(job.folder)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=job.folder, env=env,
                          capture_output=True, text=True)
    # Kept apart: the two streams interleave inside a line when merged.
    log = proc.stdout + proc.stderr
    with open(os.path.join(job.folder, "run.log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0:
        raise NgspiceError("%s: ngspice exited %d; see %s/run.log"
                           % (job.name, proc.returncode, job.folder))
    bad = ERROR_LINE.search(log)
    if bad:
        line = bad.group(0).strip()
        raise NgspiceError("%s: ngspice reported %r; see %s/run.log" % (job.name, line, job.folder))
    return log


def run_all(jobs, workers=None, progress=None):
    """Run every job, one ngspice process a worker; name -> log. The first failure raises."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise NgspiceError("two jobs share a name")
    folders = [os.path.abspath(job.folder) for job in jobs]
    if len(set(folders)) != len(folders):
        raise NgspiceError("two jobs share a run folder")
    workers = workers or os.cpu_count() or 1
    progress = progress or (lambda text: print(text, file=sys.stderr, flush=True))
    logs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job): job for job in jobs}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                job = futures[future]
                logs[job.name] = future.result()
                progress("%s: %d of %d (%s)" % (job.name, done, len(jobs), job.folder))
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return logs
