import re
from types import SimpleNamespace

import pytest

from vitos.bench import study

# each seed's shift, exact in two decimals
SEED_STEP = 0.25

# With names written into a header, only the traded order shows the header wrong.
ORDERS = {
    "as listed": list(study.CONDITIONS),
    "slow and fast traded": [study.CONDITIONS[0], study.CONDITIONS[2], study.CONDITIONS[1], *study.CONDITIONS[3:]],
}


def rows(text: str) -> list[list[str]]:
    """The cells of the list-table that study prints, header first."""
    out = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            out.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            out[-1].append(line[len("     - "):])
    return out


def corners_named(header: str) -> set[str]:
    names = {condition[0] for condition in study.CONDITIONS}
    return names & set(re.split(r"[\s()]+", header))


@pytest.fixture(params=["rising", "falling"])
def simulated(request, monkeypatch):
    """A stand-in for ngspice that gives every condition its own value and records where each deck ran.

    The values rise along the list in one case and fall in the other, so that a table which mixes up two
    corners cannot pass on the order of its numbers.
    """
    count = len(study.CONDITIONS)
    places = range(count) if request.param == "rising" else range(count - 1, -1, -1)
    values = {condition[0]: 1.5 + 2.0 * place for condition, place in zip(study.CONDITIONS, places)}
    ran = []

    def run(deck, condition, names, seed=None):
        ran.append((deck.split()[0], condition[0], seed))
        return {name: values[condition[0]] + (seed or 0) * SEED_STEP for name in names}

    def build(ibias=3.0, *arguments, **options):
        return SimpleNamespace(name=f"oos_comparator_{ibias:g}u", spice="")

    def bench_deck(name, spice, cell="", step=None, **changes):
        return f"{name} {cell} {step}"

    monkeypatch.setattr(study, "run", run)
    monkeypatch.setattr(study.oos_comparator, "build", build)
    monkeypatch.setattr(study, "bench_deck", bench_deck)
    return SimpleNamespace(values=values, ran=ran)


def corner_of(cell: str, values: dict[str, float], seed: int = 0) -> str:
    found = [name for name, value in values.items() if float(cell) == pytest.approx(value + seed * SEED_STEP, abs=1e-3)]
    assert len(found) == 1, f"{cell} matches no single condition"
    return found[0]


@pytest.mark.parametrize("order", ORDERS)
def test_tradeoff_headers_name_the_corner_of_their_values(simulated, monkeypatch, capsys, order):
    monkeypatch.setattr(study, "CONDITIONS", ORDERS[order])
    study.main(["--tradeoff", "--workers", "2"])
    header, *body = rows(capsys.readouterr().out)

    assert len(body) == 5
    for column in range(1, len(header)):
        cells = {row[column] for row in body}
        assert len(cells) == 1, f"{header[column]} mixes conditions"
        assert corners_named(header[column]) == {corner_of(cells.pop(), simulated.values)}, header[column]

    benches = {(bench, corner) for bench, corner, _ in simulated.ran}
    assert benches == {("decision", ORDERS[order][1][0]), ("supply", ORDERS[order][2][0])}


@pytest.mark.parametrize("order", ORDERS)
def test_step_check_rows_name_the_corner_of_their_values(simulated, monkeypatch, capsys, order):
    monkeypatch.setattr(study, "CONDITIONS", ORDERS[order])
    study.main(["--step-check", "--workers", "2"])
    header, *body = rows(capsys.readouterr().out)

    assert header[0] == "corner"
    assert [row[0] for row in body] == [condition[0] for condition in ORDERS[order][:3] for _ in range(3)]
    for corner, sample, coarse, fine, _ in body:
        seed = 0 if sample == "nominal" else int(sample)
        assert corner_of(coarse, simulated.values, seed) == corner
        assert corner_of(fine, simulated.values, seed) == corner


def test_local_gain_header_names_its_corner(simulated, capsys):
    study.main(["--local-gain", "--workers", "2"])
    header, *body = rows(capsys.readouterr().out)

    assert corners_named(header[0]) == {study.CONDITIONS[0][0]}
    assert {corner for _, corner, _ in simulated.ran} == {study.CONDITIONS[0][0]}
    for row in body:
        assert corner_of(row[1], simulated.values, int(row[0])) == study.CONDITIONS[0][0]
