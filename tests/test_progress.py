import re
from concurrent.futures import Executor, Future, ProcessPoolExecutor, ThreadPoolExecutor

import pytest

from aalsize import progress

LINE = re.compile(r"^(?P<step>[^:]+): (?P<name>\S+) done, (?P<done>\d+) of (?P<all>\d+)$")


def square(job):
    if job == "garbled":
        raise ValueError(f"job {job} is garbled")
    return job * job


def lines(err):
    start, *rest = err.splitlines()
    return start, [LINE.match(line).groupdict() for line in rest]


def test_one_line_per_job_with_its_count(capsys):
    jobs = list(range(7))
    with ProcessPoolExecutor(max_workers=2) as pool:
        results = progress.run(pool, "squares", square, jobs, lambda job: f"job{job}")
    printed = capsys.readouterr()
    assert results == [job * job for job in jobs]
    assert printed.out == ""
    start, ended = lines(printed.err)
    assert start == "squares: 7 runs"
    assert [line["done"] for line in ended] == [str(count) for count in range(1, 8)]
    assert {line["all"] for line in ended} == {"7"} and {line["step"] for line in ended} == {"squares"}
    assert sorted(line["name"] for line in ended) == sorted(f"job{job}" for job in jobs)


class LastFirst(Executor):
    """Runs the last job as it is submitted, and each other job when the line of the job after it is named."""

    def __init__(self, count):
        self.count, self.waiting = count, []

    def submit(self, function, job):
        future = Future()
        self.waiting.append((future, function, job))
        if len(self.waiting) == self.count:
            self.finish(self.count - 1)
        return future

    def finish(self, index):
        future, function, job = self.waiting[index]
        future.set_result(function(job))


def test_results_keep_the_jobs_order_when_the_jobs_end_in_reverse(capsys):
    pool = LastFirst(5)

    def name(job):
        if job:
            pool.finish(job - 1)
        return f"job{job}"

    assert progress.run(pool, "reversed", square, range(5), name) == [0, 1, 4, 9, 16]
    start, ended = lines(capsys.readouterr().err)
    assert start == "reversed: 5 runs"
    assert [(line["name"], line["done"]) for line in ended] == [("job4", "1"), ("job3", "2"), ("job2", "3"),
                                                                ("job1", "4"), ("job0", "5")]


def test_a_job_that_raises_fails_the_step_and_is_not_called_done(capsys):
    with ProcessPoolExecutor(max_workers=2) as pool:
        with pytest.raises(ValueError, match="job garbled is garbled"):
            progress.run(pool, "squares", square, [1, 2, "garbled", 3], lambda job: f"job{job}")
    start, ended = lines(capsys.readouterr().err)
    assert start == "squares: 4 runs"
    assert "jobgarbled" not in [line["name"] for line in ended]
    assert len(ended) <= 3


def test_an_empty_step_prints_its_start_and_returns_nothing(capsys):
    with ThreadPoolExecutor(max_workers=1) as pool:
        assert progress.run(pool, "nothing", square, [], str) == []
    assert capsys.readouterr().err == "nothing: 0 runs\n"
