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
    router.connect(layout, Access("P", "metal2", 0.0, -2.0, 2.0), "A", "left")
    with pytest.raises(RoutingError, match="clashes"):
        router.connect(layout, Access("Q", "metal2", 0.3, -2.0, 2.0), "B", "left")
    router.connect(layout, Access("Q", "metal2", 0.3, -2.0, 2.0), "C", "right")


def test_router_refuses_unknown_and_doubled_nets():
    with pytest.raises(RoutingError, match="twice on the left"):
        ChannelRouter(["A", "A"], ["B"], Rect(-1, -1, 1, 1))
    with pytest.raises(RoutingError, match="both a column and a track"):
        ChannelRouter(["A"], ["B"], Rect(-1, -1, 1, 1), columns={"A": [0.0]})
    router = ChannelRouter(["A"], ["B"], Rect(-1, -1, 1, 1))
    with pytest.raises(RoutingError, match="no track on the left"):
        router.connect(Layout("top"), Access("P", "metal2", 0.0, -1.0, 1.0), "B", "left")
    with pytest.raises(RoutingError, match="cannot reach"):
        router.connect(Layout("top"), Access("P", "metal3", 0.0, -1.0, 1.0), "A", "left")


def test_stub_may_not_cross_another_cell():
    mine, other = Rect(-1, -1, 1, 1), Rect(-4, -1, -2, 1)
    router = ChannelRouter(["A"], [], Rect(-4, -1, 1, 1), obstacles=[mine, other])
    with pytest.raises(RoutingError, match="crosses a cell"):
        router.connect(Layout("top"), Access("P", "metal2", 0.0, -1.0, 1.0), "A", "left", owner=mine)


def test_net_on_both_sides_and_its_bridge():
    router = ChannelRouter(["T", "A"], ["T", "B"], Rect(-3, 0, 3, 5))
    assert router.sides_of("T") == ["left", "right"]
    assert router.track_x[("left", "T")] < -3 < 3 < router.track_x[("right", "T")]
    assert router.track_x[("left", "A")] < router.track_x[("left", "T")]
    layout = Layout("top")
    router.bridge(layout, "T", 6.0)
    with pytest.raises(RoutingError, match="both sides"):
        router.bridge(layout, "A", 7.0)


def test_columns_take_vias_under_them_and_stubs_elsewhere():
    router = ChannelRouter([], [], Rect(-5, 0, 5, 10), columns={"X": [-1.0], "Y": [-0.2, 0.2]})
    layout = Layout("top")
    router.reach_column(layout, Access("L", "metal2", 1.0, -3.0, 3.0), "Y")
    assert set(key for key in router.spans) == {("column", "Y", -0.2), ("column", "Y", 0.2)}
    router.reach_column(layout, Access("L", "metal2", 3.0, -6.0, 0.0), "X")
    assert not router.stubs
    router.reach_column(layout, Access("L", "metal2", 5.0, 2.0, 4.0), "X")
    stub, = router.stubs
    assert (stub.x0, stub.x1) == (-1.2, 2.2)


def test_column_too_near_the_cells_own_m3():
    router = ChannelRouter([], [], Rect(-5, 0, 5, 10), columns={"X": [-1.0]})
    with pytest.raises(RoutingError, match="meets m3 of its cell"):
        router.reach_column(Layout("top"), Access("L", "metal2", 1.0, -3.0, 3.0), "X", keepout=[-1.5])
    router.reach_column(Layout("top"), Access("L", "metal2", 1.0, -3.0, 3.0), "X", keepout=[-1.75])


def test_mirrored_spans_are_made_equal():
    router = ChannelRouter(["A"], ["B"], Rect(-1, 0, 1, 10))
    layout = Layout("top")
    router.connect(layout, Access("P", "metal2", 1.0, -1.0, 1.0), "A", "left")
    router.connect(layout, Access("Q", "metal2", 6.0, -1.0, 1.0), "B", "right")
    router.tracks(layout, mirrored=[(("left", "A"), ("right", "B"))])
    left, right = router.track_rect("left", "A"), router.track_rect("right", "B")
    assert (left.y0, left.y1) == (right.y0, right.y1) == (0.7, 6.3)


def test_nets_may_share_a_track_on_stretches_that_do_not_meet():
    core = Rect(-2, -5, 2, 5)
    router = ChannelRouter([("A", "B")], ["C"], core)
    assert router.track_x[("left", "A")] == router.track_x[("left", "B")]
    layout = Layout("top")
    router.connect(layout, Access("P", "metal2", -4.0, -2.0, 2.0), "A", "left")
    router.connect(layout, Access("Q", "metal2", -3.1, -2.0, 2.0), "B", "left")
    router.tracks(layout)

    crowded = ChannelRouter([("A", "B")], ["C"], core)
    crowded.connect(layout, Access("P", "metal2", -4.0, -2.0, 2.0), "A", "left")
    crowded.connect(layout, Access("Q", "metal2", -3.2, -2.0, 2.0), "B", "left")
    with pytest.raises(RoutingError, match="meet on their shared track"):
        crowded.tracks(layout)
    with pytest.raises(RoutingError, match="twice on the left"):
        ChannelRouter([("A", "B"), "A"], ["C"], core)


def test_shared_track_refuses_a_meeting_in_either_order():
    core = Rect(-2, -5, 2, 5)
    for lower, upper in (("A", "B"), ("B", "A")):
        router = ChannelRouter([("A", "B")], ["C"], core)
        layout = Layout("top")
        router.connect(layout, Access("P", "metal2", -4.0, -2.0, 2.0), lower, "left")
        router.connect(layout, Access("Q", "metal2", -3.2, -2.0, 2.0), upper, "left")
        with pytest.raises(RoutingError, match="meet on their shared track"):
            router.tracks(layout)
