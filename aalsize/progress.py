"""Jobs of a long step on a process pool, with a line on the standard error as the step starts and as each job
ends, so that make shows how far the step has come. The standard output stays free for what the commands print."""
import sys
from concurrent.futures import as_completed


def say(text):
    print(text, file=sys.stderr, flush=True)


def run(pool, step, function, jobs, name):
    """function(job) for every job on pool, in the jobs' order; name(job) is what the job's line calls it."""
    jobs = list(jobs)
    say(f"{step}: {len(jobs)} runs")
    futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
    results = [None] * len(jobs)
    try:
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            results[index] = future.result()
            say(f"{step}: {name(jobs[index])} done, {done} of {len(jobs)}")
    except BaseException:
        # as pool.map does, a failed job cancels the jobs that have not started
        for future in futures:
            future.cancel()
        raise
    return results
