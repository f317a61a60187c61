// ---------------------------------------------------------------------------
// controller.hpp    seam between the loop model and pll_ctrl
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <memory>

namespace pll {

struct ControlPins {
    bool pd      = true;
    bool hold    = true;
    bool pre     = false;
    int  sel     = 2;       // {s2, s1, s0}, 0 is vctrl
    int  band    = 4;
    int  trim    = 0;
    int  m       = 4;
    int  a       = 0;
    bool div_rst = true;
    bool lock    = false;

    int divide() const { return 4 * m + a; }
};

class Controller {
public:
    virtual ~Controller() = default;

    virtual void        clock(bool level)                                      = 0;
    virtual void        mon8(bool level)                                       = 0;
    virtual void        reset(bool asserted)                                   = 0;
    virtual void        drive_bus(bool write, unsigned address, unsigned data) = 0;
    virtual unsigned    read_data() const                                      = 0;
    virtual ControlPins pins() const                                           = 0;
};

// Pins set by the caller, for open runs and the phase-step comparison.
class ManualController : public Controller {
public:
    explicit ManualController(const ControlPins& pins) : pins_(pins) {}

    void        clock(bool) override {}
    void        mon8(bool) override {}
    void        reset(bool) override {}
    void        drive_bus(bool, unsigned, unsigned) override {}
    unsigned    read_data() const override { return 0; }
    ControlPins pins() const override { return pins_; }

    void set_pins(const ControlPins& pins) { pins_ = pins; }

private:
    ControlPins pins_;
};

// pll_ctrl as Verilated from rtl/, built only when the logic is linked in.
std::unique_ptr<Controller> make_logic_controller();

}  // namespace pll
