from dinramp.sizing.base import FIRST_PLAN, PLAN, Kit, SizingError, read_fixture
from dinramp.sizing.chain import (bits_for, checked_preamp_noise_v, flicker_residue_v, loop_noise_factor, pair_noise_v,
                                  resistor_load_factor, sampled_noise_v, subthreshold_noise_v)
from dinramp.sizing.comparator import NodeRange, Stack, binding_corner, check_load_resistor, load_resistor_bound_ohm
from dinramp.sizing.design import budgets, size, violations
from dinramp.sizing.notes import LISTED_MISSES, main, report
from dinramp.sizing.ramp import trim_covers, trim_steps, worst_half_step
from dinramp.sizing.timing import (check_frame_sum, fault_caught, frame_s, latched_code, lowest_clock_hz,
                                   pair_residue_v, pair_settling_s, worst_corner)
