"""krebb_ctrl, cycle by cycle, with the names and parameters of rtl/krebb_ctrl.sv."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Parameters:
    common_history: int = 8
    balance_history: int = 4
    common_restart: int = 16
    balance_restart: int = 12
    fine_run: int = 3

    @property
    def count_width(self):
        return (self.common_restart + self.balance_restart).bit_length()


@dataclasses.dataclass
class State:
    balance_slot: int = 0
    last_late: int = 0
    common_hist: int = 0
    balance_hist: int = 0
    common_seen: int = 0
    balance_seen: int = 0
    armed: int = 0
    pending_late: int = 0
    pending_valid: int = 0
    common_run: int = 0
    balance_run: int = 0
    last_nslow: int = 0
    mon_go: int = 0
    lock: int = 0
    step_pw_up: int = 0
    step_pw_dn: int = 0
    step_nw_up: int = 0
    step_nw_dn: int = 0
    step_fine: int = 0
    # which slot ordered the step, for the model's own bookkeeping
    step_common: int = 0


@dataclasses.dataclass(frozen=True)
class Pulses:
    """Pump pulses of one low phase."""

    pw_up: int = 0
    pw_dn: int = 0
    nw_up: int = 0
    nw_dn: int = 0
    fine: int = 0
    common: int = 0


class Controller:
    """Registers on the falling edge, reset released on the third rising edge after EN.

    The pump gate is open while the clock is high, so the pulses of a low phase are the steps
    chosen at the falling edge before it.
    """

    def __init__(self, parameters=Parameters()):
        self.p = parameters
        self.en = 0
        self.reset_sync = [0, 0, 0]
        self.done_sync = [0, 0]
        self.nslow_sync = [0, 0]
        self.limp_sync = [0, 0]
        self.limn_sync = [0, 0]
        self.state = State()

    @property
    def rst_n(self):
        return self.reset_sync[2]

    def set_en(self, en):
        self.en = en
        if not en:
            self.reset_sync = [0, 0, 0]
            self.done_sync = [0, 0]
            self.nslow_sync = [0, 0]
            self.limp_sync = [0, 0]
            self.limn_sync = [0, 0]
            self.state = State()

    def rising_edge(self):
        if self.en:
            self.reset_sync = [1, self.reset_sync[0], self.reset_sync[1]]
        if not self.rst_n:
            self.state = State()

    def pulses(self):
        """Pulses of the low phase that this falling edge starts, from the steps held by the gate."""
        s = self.state
        if not self.rst_n:
            return Pulses()
        return Pulses(s.step_pw_up, s.step_pw_dn, s.step_nw_up, s.step_nw_dn, s.step_fine, s.step_common)

    def falling_edge(self, rep_late, mon_done, mon_nslow, lim_p, lim_n):
        if not self.en:
            return
        done_s, nslow_s = self.done_sync[1], self.nslow_sync[1]
        limp_s, limn_s = self.limp_sync[1], self.limn_sync[1]
        self.done_sync = [int(mon_done), self.done_sync[0]]
        self.nslow_sync = [int(mon_nslow), self.nslow_sync[0]]
        self.limp_sync = [int(lim_p), self.limp_sync[0]]
        self.limn_sync = [int(lim_n), self.limn_sync[0]]
        if self.rst_n:
            self.state = self._next(self.state, int(rep_late), done_s, nslow_s, limp_s, limn_s)

    def _next(self, s, rep_late, done_s, nslow_s, limp_s, limn_s):
        p = self.p
        run_mask = (1 << p.count_width) - 1
        common_mask = (1 << p.common_history) - 1
        balance_mask = (1 << p.balance_history) - 1

        common_now = not s.balance_slot
        balance_now = s.balance_slot and s.armed and done_s and s.mon_go
        common_both_signs = (s.common_seen >= p.common_history and s.common_hist != 0
                             and s.common_hist != common_mask)
        balance_both_signs = (s.balance_seen >= p.balance_history and s.balance_hist != 0
                              and s.balance_hist != balance_mask)
        common_step = common_now and (not s.lock or (s.pending_valid and s.pending_late == rep_late))
        restart = s.lock and (
            (common_now and s.common_run >= p.common_restart - 1 and rep_late == s.last_late)
            or (balance_now and s.balance_run >= p.balance_restart - 1 and nslow_s == s.last_nslow))

        n = dataclasses.replace(s)
        n.balance_slot = int(not s.balance_slot)
        n.step_pw_up = n.step_pw_dn = n.step_nw_up = n.step_nw_dn = 0
        n.step_fine = s.lock
        n.step_common = 0
        n.mon_go = 1

        # monitor result is fresh once the lines have been seen reset
        if s.mon_go and not done_s:
            n.armed = 1

        if restart:
            n.lock = 0
            n.common_hist = n.balance_hist = 0
            n.common_seen = n.balance_seen = 0
            n.pending_valid = 0
            n.common_run = n.balance_run = 0
            n.step_fine = 0
            return n

        # common slot
        if common_now:
            n.last_late = rep_late
            n.common_hist = ((s.common_hist << 1) | rep_late) & common_mask
            if s.common_seen < p.common_history:
                n.common_seen = s.common_seen + 1
            n.common_run = (s.common_run + 1) & run_mask if rep_late == s.last_late else 0
            if s.lock:
                n.pending_late = rep_late
                n.pending_valid = int(not common_step)
            if common_step:
                n.step_common = 1
                n.step_fine = int(bool(s.lock and (s.common_run < p.fine_run or rep_late != s.last_late)))
                if rep_late:
                    n.step_pw_up = int(not limp_s)
                    n.step_nw_dn = int(not limn_s)
                else:
                    n.step_pw_dn = 1
                    n.step_nw_up = 1

        # balance slot: one well, in the sense of the last common decision
        if balance_now:
            n.armed = 0
            n.mon_go = 0
            n.last_nslow = nslow_s
            n.balance_hist = ((s.balance_hist << 1) | nslow_s) & balance_mask
            if s.balance_seen < p.balance_history:
                n.balance_seen = s.balance_seen + 1
            n.balance_run = (s.balance_run + 1) & run_mask if nslow_s == s.last_nslow else 0
            n.step_fine = int(bool(s.lock and (s.balance_run < p.fine_run or nslow_s != s.last_nslow)))
            if nslow_s and s.last_late:
                if not limp_s:
                    n.step_pw_up = 1
                else:
                    n.step_nw_up = 1
            elif nslow_s:
                n.step_nw_up = 1
            elif s.last_late:
                if not limn_s:
                    n.step_nw_dn = 1
                else:
                    n.step_pw_dn = 1
            else:
                n.step_pw_dn = 1

        if not s.lock and common_both_signs and balance_both_signs:
            n.lock = 1
        return n
