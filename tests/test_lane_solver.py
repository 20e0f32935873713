from benches import lane


def test_a_lost_operating_point_is_told_from_other_failures():
    failed = ("Warning: source stepping failed\nNote: Transient op started\n"
              "Error: Transient op failed, timestep too small\n")
    assert lane.lost_operating_point(failed)
    assert lane.lost_operating_point("Error: The operating point could not be simulated successfully.")
    assert not lane.lost_operating_point("Error: no such vector v(rxp)\n")
    assert not lane.lost_operating_point("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_the_plain_setting_comes_first_and_each_is_tried_once():
    assert lane.OP_SETTINGS[0] == ""
    assert len(set(lane.OP_SETTINGS)) == len(lane.OP_SETTINGS)


def test_the_solver_setting_lands_before_the_control_block():
    deck = lane.lane_deck("h.spice", "n.spice", "l.spice",
                          {"pre": 1, "post": 18, "main": 44, "term": 32, "dcc": 0},
                          list(lane.measure.prbs7(8 * lane.WORDS)), 1.2, None, solver=".option klu")
    assert deck.index(".option klu") < deck.index(".control")
