import pytest

from spryflash.layout.router import ChannelRouter, RoutingError, Stub
from spryflash.primitives.geometry import Access, Layout, Rect


def test_stub_spacing_limit():
    low = Stub("A", 0.0, 0.0, 2.0)
    assert Stub("B", 0.49, 0.0, 2.0).clashes(low)
    assert low.clashes(Stub("B", 0.49, 0.0, 2.0))
    assert not Stub("B", 0.50, 0.0, 2.0).clashes(low)
    assert not low.clashes(Stub("B", 0.50, 0.0, 2.0))
    assert not Stub("A", 0.2, 0.0, 2.0).clashes(low)


def test_stubs_apart_in_x():
    assert not Stub("A", 0.0, 0.0, 1.0).clashes(Stub("B", 0.0, 1.15, 2.0))
    assert Stub("A", 0.0, 0.0, 1.0).clashes(Stub("B", 0.0, 1.13, 2.0))


def test_router_refuses_clash():
    router = ChannelRouter(["A", "B"], ["C"], Rect(-2, -2, 2, 2))
    layout = Layout("top")
    router.connect(layout, Access("P", "metal2", 0.0, -2.0, 2.0), "A")
    with pytest.raises(RoutingError, match="clashes"):
        router.connect(layout, Access("Q", "metal2", 0.3, -2.0, 2.0), "B")
    router.connect(layout, Access("Q", "metal2", 0.3, -2.0, 2.0), "C")


def test_router_refuses_unknown_and_double_nets():
    with pytest.raises(RoutingError, match="both sides"):
        ChannelRouter(["A"], ["A"], Rect(-1, -1, 1, 1))
    router = ChannelRouter(["A"], ["B"], Rect(-1, -1, 1, 1))
    with pytest.raises(RoutingError, match="no track"):
        router.connect(Layout("top"), Access("P", "metal2", 0.0, -1.0, 1.0), "Z")
    with pytest.raises(RoutingError, match="cannot reach"):
        router.connect(Layout("top"), Access("P", "metal3", 0.0, -1.0, 1.0), "A")


def test_tracks_outside_core():
    router = ChannelRouter(["A", "B"], ["C"], Rect(-3, 0, 3, 5))
    assert router.track_x["A"] < -3 and router.track_x["B"] < router.track_x["A"]
    assert router.track_x["C"] > 3
