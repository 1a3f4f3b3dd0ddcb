#include "model/loop.hpp"

#include <algorithm>
#include <cmath>

namespace sokmodel {

namespace {

constexpr double pump_step = 0.25e-9;   // pump current refreshed at least this often while it flows

// OSCILLATOR PHASE
// Cycles of the oscillator over an interval whose VCTRL follows a filter path. Where VCTRL stays in
// one segment of the tuning curve the integral is exact; an interval that crosses a corner of the
// curve is cut into pieces, and a piece still crossing one is integrated by Gauss-Legendre.
class Phase {
public:
    Phase(const Curve& curve, double offset, const Filter::Path& path, double length)
        : curve_(curve), offset_(offset), path_(path)
    {
        cut(0, length, 0);
        double sum = 0;
        for (auto& piece : pieces_) {
            piece.before = sum;
            sum += piece_integral(piece, piece.stop - piece.start);
        }
        total_ = sum;
    }

    double total() const { return total_; }

    double solve(double cycles) const
    {
        const Piece* piece = &pieces_.back();
        for (const auto& candidate : pieces_)
            if (candidate.before + piece_integral(candidate, candidate.stop - candidate.start) >= cycles) {
                piece = &candidate;
                break;
            }
        double want = cycles - piece->before;
        double low = 0, high = piece->stop - piece->start;
        double tau = std::clamp(want / std::max(frequency(piece->start), 1.0), low, high);
        for (int i = 0; i < 60; ++i) {
            double error = piece_integral(*piece, tau) - want;
            if (std::abs(error) < 1e-10)
                break;
            (error > 0 ? high : low) = tau;
            double rate = frequency(piece->start + tau);
            double next = rate > 0 ? tau - error / rate : 0.5 * (low + high);
            tau = next > low && next < high ? next : 0.5 * (low + high);
            if (high - low < 1e-21)
                break;
        }
        return piece->start + tau;
    }

private:
    struct Piece {
        double start, stop;
        int segment;       // -2 when the piece is integrated numerically
        double before = 0;
    };

    double frequency(double tau) const { return curve_.at(path_.vctrl(tau)) + offset_; }

    void cut(double start, double stop, int depth)
    {
        int first = curve_.segment(path_.vctrl(start));
        bool same = true;
        for (int i = 1; i <= 4 && same; ++i)
            same = curve_.segment(path_.vctrl(start + (stop - start) * i / 4)) == first;
        if (same) {
            pieces_.push_back({start, stop, first});
            return;
        }
        if (depth == 2) {
            pieces_.push_back({start, stop, -2});
            return;
        }
        for (int i = 0; i < 8; ++i)
            cut(start + (stop - start) * i / 8, start + (stop - start) * (i + 1) / 8, depth + 1);
    }

    double piece_integral(const Piece& piece, double tau) const
    {
        if (piece.segment != -2) {
            double area = path_.vctrl_integral(piece.start + tau) - path_.vctrl_integral(piece.start);
            return (curve_.offset(piece.segment) + offset_) * tau + curve_.gain(piece.segment) * area;
        }
        static const double nodes[5] = {-0.9061798459386640, -0.5384693101056831, 0.0, 0.5384693101056831,
                                        0.9061798459386640};
        static const double weights[5] = {0.2369268850561891, 0.4786286704993665, 0.5688888888888889,
                                          0.4786286704993665, 0.2369268850561891};
        double sum = 0;
        for (int i = 0; i < 5; ++i)
            sum += weights[i] * frequency(piece.start + 0.5 * tau * (1 + nodes[i]));
        return 0.5 * tau * sum;
    }

    const Curve& curve_;
    double offset_;
    const Filter::Path& path_;
    std::vector<Piece> pieces_;
    double total_ = 0;
};

}  // namespace

// REFERENCE

double Reference::nominal(long index) const
{
    if (period_at_ == never)
        return first_ + index * period_;
    long change = static_cast<long>(std::ceil((period_at_ - first_) / period_));
    if (index < change)
        return first_ + index * period_;
    return first_ + change * period_ + (index - change) * later_period_;
}

double Reference::next()
{
    for (int tries = 0; tries < 100000000; ++tries) {
        double edge = nominal(index_++);
        if (edge >= step_at_)
            edge += step_s_;
        bool stopped = false;
        for (const auto& [from, to] : stops_)
            stopped = stopped || (edge >= from && edge < to);
        if (!stopped)
            return edge;
    }
    return never;
}

// LOOP

Loop::Loop(Corner corner, Control& control)
    : reference(1 / corner.loop.fref_hz, 0),
      corner_(std::move(corner)),
      control_(control),
      filter_(corner_.loop.r2_ohm, corner_.loop.c1_f, corner_.loop.c2_f, corner_.loop.r3_ohm, corner_.loop.c3_f,
              corner_.loop.hold_ohm, corner_.loop.vdd_v)
{
    up_delay_ = std::max(0.0, -corner_.loop.skew_s);
    down_delay_ = std::max(0.0, corner_.loop.skew_s);

    // A source on alone gives its pulsed current, scaled along VCP as the DC table.
    const auto& loop = corner_.loop;
    if (loop.alone_vcp_v > 0) {
        double up = corner_.pump.up_at(loop.alone_vcp_v, loop.vdd_v);
        double down = corner_.pump.down_at(loop.alone_vcp_v);
        if (!(up > 0 && down > 0))
            throw ModelError("the pump tables give no current at alone_vcp_v");
        up_alone_ = loop.up_alone_a / up;
        down_alone_ = loop.down_alone_a / down;
    }
    levels_ = control_.outputs();
    divide_ = levels_.divide();
}

void Loop::set_voltages(double volts)
{
    state_ = {volts, volts, volts};
}

void Loop::align()
{
    next_reference_ = reference.next();
    if (next_reference_ == time_) {
        next_reference_ = reference.next();
        cycles_ = 0;
        feedback_edge();
        reference_edge_now();
    }
}

double Loop::frequency() const
{
    if (!(levels_.en_bias && levels_.en_vco))
        return 0;
    return corner_.tuning.curve(levels_.bank).at(state_[Filter::vctrl]) + offset_hz[levels_.bank];
}

bool Loop::pump_running() const
{
    return levels_.en_bias && levels_.en_cp && !levels_.hold && (up_ || down_);
}

double Loop::pump_current() const
{
    if (!pump_running())
        return 0;
    double vdd = corner_.loop.vdd_v, vcp = state_[Filter::vcp];
    if (up_ && down_)
        return corner_.pump.up_at(vcp, vdd) - corner_.pump.down_at(vcp);
    return up_ ? up_alone_ * corner_.pump.up_at(vcp, vdd) : -down_alone_ * corner_.pump.down_at(vcp);
}

void Loop::read_control()
{
    bool counting = levels_.div_rstn;
    levels_ = control_.outputs();
    if (!levels_.div_rstn) {
        cycles_ = 0;
        feedback_count_ = 0;
        if (fb8_) {
            fb8_ = false;
            control_.feedback(false);
            levels_ = control_.outputs();
        }
    } else if (!counting) {
        cycles_ = 0;
        divide_ = levels_.divide();
    }
    if (on_outputs)
        on_outputs(time_, levels_);
}

void Loop::reference_edge_now()
{
    ++reference_edges_;
    last_reference_ = time_;
    if (!up_flop_) {
        up_flop_ = true;
        up_on_at_ = time_ + up_delay_;
        if (down_flop_)
            reset_at_ = std::max(up_on_at_, down_on_at_) + corner_.loop.reset_s;
    }
    clk62_ = !clk62_;
    control_.clock(clk62_);
    read_control();
}

void Loop::feedback_edge()
{
    ++feedback_edges_;
    last_feedback_ = time_;
    divide_ = levels_.divide();
    if (!down_flop_) {
        down_flop_ = true;
        down_on_at_ = time_ + down_delay_;
        if (up_flop_)
            reset_at_ = std::max(up_on_at_, down_on_at_) + corner_.loop.reset_s;
    }
    if (++feedback_count_ == 4) {
        feedback_count_ = 0;
        fb8_ = !fb8_;
        control_.feedback(fb8_);
        read_control();
    }
}

void Loop::run_until(double end)
{
    if (next_reference_ == never && reference_edges_ == 0)
        next_reference_ = reference.next();
    if (sample_period > 0 && next_sample_ == never)
        next_sample_ = sample_period * static_cast<double>(++samples_);

    while (time_ < end) {
        double next = std::min({end, next_reference_, reset_at_, next_sample_});
        if (up_flop_ && !up_)
            next = std::min(next, up_on_at_);
        if (down_flop_ && !down_)
            next = std::min(next, down_on_at_);
        if (pump_running())
            next = std::min(next, time_ + pump_step);

        double current = pump_current();
        auto path = filter_.path(state_, levels_.hold, current);
        double length = next - time_;
        bool edge = false;
        double cycles = 0;
        if (frequency() > 0 && levels_.div_rstn && length > 0) {
            Phase phase(corner_.tuning.curve(levels_.bank), offset_hz[levels_.bank], path, length);
            double need = divide_ - cycles_;
            if (phase.total() >= need) {
                length = phase.solve(need);
                next = time_ + length;
                edge = true;
            } else {
                cycles = phase.total();
            }
        }

        area_ += path.vctrl_integral(length);
        state_ = filter_.advance(state_, levels_.hold, current, length);
        time_ = next;

        if (edge) {
            cycles_ = 0;
            feedback_edge();
        } else {
            cycles_ += cycles;
        }

        if (up_flop_ && up_on_at_ <= time_)
            up_ = true;
        if (down_flop_ && down_on_at_ <= time_)
            down_ = true;
        if (reset_at_ <= time_) {
            reset_at_ = never;
            up_flop_ = down_flop_ = up_ = down_ = false;
        }
        if (next_reference_ <= time_) {
            next_reference_ = reference.next();
            reference_edge_now();
        }
        if (next_sample_ <= time_) {
            if (on_sample)
                on_sample(time_);
            next_sample_ = sample_period * static_cast<double>(++samples_);
        }
    }
}

}  // namespace sokmodel
