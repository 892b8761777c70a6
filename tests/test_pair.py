"""Pair rows: what each source region serves, centroids and dummies"""

from collections import Counter

import pytest

from surebridge.primitives.pair import GATES, drain_order, pair, pair_row, row_of, shared_drains, shared_sources
from surebridge.primitives.placement import cross_orders

ONE_ROW = [pytest.param(nf, dummies, id=f"nf{nf}_d{dummies}") for nf in (4, 8, 12, 16, 96) for dummies in (1, 2, 4)]


def fingers(regions, gates):
    """(left region, gate, right region) of every finger."""
    return list(zip(regions, gates, regions[1:]))


@pytest.mark.parametrize("nf, dummies", ONE_ROW)
def test_one_row_source_serves_one_finger_of_each_side(nf, dummies):
    regions, gates = row_of(shared_drains(drain_order(nf)), dummies)
    print(f"nf = {nf}, {dummies} dummies: {' '.join(regions[:9])} ...", flush=True)
    sources = [index for index, net in enumerate(regions) if net == "S"]
    assert len(sources) == nf
    for index in sources:
        served = sorted((gates[index - 1], gates[index]))
        assert served == ["G1", "G2"], f"source region {index} serves {served}"


@pytest.mark.parametrize("nf, dummies", ONE_ROW)
def test_one_row_counts_centroids_and_dummies(nf, dummies):
    regions, gates = row_of(shared_drains(drain_order(nf)), dummies)
    listed = fingers(regions, gates)
    counts = Counter(gate for _, gate, _ in listed)
    print(f"nf = {nf}, {dummies} dummies: fingers {dict(counts)}", flush=True)
    assert counts == {"G1": nf, "G2": nf, "B": 2 * dummies}

    # each active finger between S and its own drain; dummies on one net
    for left, gate, right in listed:
        if gate == "B":
            assert left == right == "DA"
        else:
            assert sorted((left, right)) == sorted(("S", {"G1": "DA", "G2": "DB"}[gate]))

    # the row reads the same both ways, so the centroids meet
    assert regions == regions[::-1] and gates == gates[::-1]
    assert gates[:dummies] == ["B"] * dummies == gates[-dummies:]


@pytest.mark.parametrize("nf", [4, 8, 16])
def test_two_row_units_keep_their_sources_shared(nf):
    for order in cross_orders(nf // 2):
        regions, gates = row_of(shared_sources(order), 2)
        print(f"nf = {nf}, row {''.join(order)}: {' '.join(regions)}", flush=True)
        assert regions[:3] == ["S"] * 3 == regions[-3:]
        for index in range(3, len(regions) - 3, 2):
            drain = regions[index]
            assert gates[index - 1] == gates[index] == GATES[drain]
        assert Counter(gates) == {"G1": nf // 2, "G2": nf // 2, "B": 4}


def test_drawn_pair_lists_its_row():
    cell = pair("nfet_01v8", 1.0, 0.5, 4)
    row = pair_row("nfet_01v8", 1000, 500, shared_drains(drain_order(4)), 2)
    listed = [(device.nets[0], device.nets[1], device.nets[2]) for device in cell.devices]
    for device in cell.devices:
        print(device.name, " ".join(device.nets), flush=True)
    assert len(listed) == len(row.gates)
    for (drain, gate, source), (left, row_gate, right) in zip(listed, fingers(row.regions, row.gates)):
        assert gate == row_gate
        assert {drain, source} == {left, right}
        assert source == ("S" if "S" in (left, right) else drain)
