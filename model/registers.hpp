#pragma once

namespace reg {

constexpr int control = 0x00;
constexpr int status = 0x01;
constexpr int data_code = 0x02;
constexpr int phase = 0x03;
constexpr int trim_d0 = 0x04;
constexpr int kp = 0x08;
constexpr int ki = 0x09;
constexpr int prbs_errors = 0x0b;
constexpr int early_late = 0x0c;
constexpr int sweep_result = 0x0d;
constexpr int training = 0x0e;
constexpr int calibration_dwell = 0x10;
constexpr int offset_wait = 0x11;
constexpr int sweep_dwell = 0x12;
constexpr int cdr_settle = 0x13;
constexpr int prbs_lock_run = 0x14;
constexpr int prbs_check_length = 0x15;
constexpr int prbs_error_limit = 0x16;
constexpr int retry_limit = 0x17;
constexpr int timeout_calibration = 0x18;
constexpr int timeout_offset_wait = 0x19;
constexpr int timeout_sweep = 0x1a;
constexpr int timeout_walk = 0x1b;
constexpr int timeout_acquire = 0x1c;
constexpr int timeout_prbs = 0x1d;
constexpr int track_limit = 0x1e;
constexpr int sweep_score = 0x1f;

// control bits
constexpr int run = 1 << 0;
constexpr int hold = 1 << 1;
constexpr int manual = 1 << 2;
constexpr int prbs_self_test = 1 << 3;
constexpr int skip_calibration = 1 << 4;

// status fields
constexpr int state_mask = 0xf;
constexpr int reason_shift = 4;
constexpr int range_shift = 8;
constexpr int locked_bit = 1 << 12;
constexpr int failed_bit = 1 << 13;
constexpr int prbs_locked_bit = 1 << 14;
constexpr int sweep_found_bit = 1 << 15;

constexpr int sweep_state = 3;
constexpr int prbs_check_state = 6;
constexpr int locked_state = 7;

}
