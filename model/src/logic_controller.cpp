// ---------------------------------------------------------------------------
// logic_controller.cpp    Verilated pll_ctrl behind the controller seam
// ---------------------------------------------------------------------------
#include "controller.hpp"

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace pll {

namespace {

class LogicController : public Controller {
public:
    LogicController() : context_(std::make_unique<VerilatedContext>())
    {
        context_->fatalOnError(false);
        logic_ = std::make_unique<Vpll_ctrl>(context_.get(), "pll_ctrl");
        logic_->clk       = 0;
        logic_->mon8      = 0;
        logic_->bus_we    = 0;
        logic_->bus_addr  = 0;
        logic_->bus_wdata = 0;
        logic_->rst_n     = 1;
        logic_->eval();
        logic_->rst_n = 0;
        logic_->eval();

        // Verilator starts every register at 0, and the sequencer's reset comes
        // through the synchroniser on clk, so one clock in reset puts the pins at
        // their reset values before the model's first edge.
        logic_->clk = 1;
        logic_->eval();
        logic_->clk = 0;
        logic_->eval();
    }

    ~LogicController() override { logic_->final(); }

    void clock(bool level) override
    {
        logic_->clk = level;
        logic_->eval();
    }

    void mon8(bool level) override
    {
        logic_->mon8 = level;
        logic_->eval();
    }

    void reset(bool asserted) override
    {
        logic_->rst_n = !asserted;
        logic_->eval();
    }

    void drive_bus(bool write, unsigned address, unsigned data) override
    {
        logic_->bus_we    = write;
        logic_->bus_addr  = address & 0xf;
        logic_->bus_wdata = data & 0xffff;
        logic_->eval();
    }

    unsigned read_data() const override { return logic_->bus_rdata; }

    ControlPins pins() const override
    {
        ControlPins pins;
        pins.pd      = logic_->pd;
        pins.hold    = logic_->hold;
        pins.pre     = logic_->pre;
        pins.sel     = logic_->sel;
        pins.band    = logic_->band;
        pins.trim    = logic_->trim;
        pins.m       = logic_->m;
        pins.a       = logic_->a;
        pins.div_rst = logic_->div_rst;
        pins.lock    = logic_->lock;
        return pins;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> logic_;
};

}  // namespace

std::unique_ptr<Controller> make_logic_controller() { return std::make_unique<LogicController>(); }

}  // namespace pll
