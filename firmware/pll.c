/* Bring-up driver of the sampling-clock PLL */
#include "pll.h"

static uint32_t field(uint32_t value, uint32_t mask, uint32_t shift)
{
  return (value & mask) >> shift;
}

static void take_status(struct pll_report *report, uint32_t status)
{
  report->status = status;
  report->state = field(status, PLL_STATUS_STATE_MASK, PLL_STATUS_STATE_SHIFT);
}

enum pll_result pll_bring_up(uint32_t divide, struct pll_report *report)
{
  struct pll_report scratch;
  uint32_t ctrl;
  uint32_t status;
  uint32_t poll;

  if (report == 0)
    report = &scratch;
  report->status = 0;
  report->state = 0;
  report->band = 0;
  report->count = 0;
  report->polls = 0;

  /* divide ratio */
  if (divide < PLL_DIVIDE_MIN || divide > PLL_DIVIDE_MAX)
    return PLL_ERROR_DIVIDE_RANGE;

  pll_platform_write(PLL_DIVIDE, divide);
  if ((pll_platform_read(PLL_DIVIDE) & PLL_DIVIDE_MASK) != divide)
    return PLL_ERROR_DIVIDE_READBACK;

  /* power up and search */
  pll_platform_write(PLL_STATUS, PLL_STATUS_LOCK_LOST);
  ctrl = pll_platform_read(PLL_CTRL);
  ctrl &= PLL_CTRL_BIAS_WAIT_MASK | PLL_CTRL_IRQ_ENABLE;
  ctrl |= PLL_CTRL_ENABLE;
  pll_platform_write(PLL_CTRL, ctrl | PLL_CTRL_START);
  if (pll_platform_read(PLL_CTRL) != ctrl)
    return PLL_ERROR_CTRL_READBACK;

  /* wait for lock */
  for (poll = 1; poll <= PLL_POLL_LIMIT; poll++) {
    report->polls = poll;
    pll_platform_wait(PLL_POLL_INTERVAL);
    status = pll_platform_read(PLL_STATUS);
    take_status(report, status);

    if (status & PLL_STATUS_FAILED)
      return (status & PLL_STATUS_DONE) ? PLL_ERROR_NO_LOCK : PLL_ERROR_SEARCH_FAILED;

    if (status & PLL_STATUS_LOCKED) {
      report->band = field(pll_platform_read(PLL_BAND), PLL_BAND_CALIBRATED_MASK,
                           PLL_BAND_CALIBRATED_SHIFT);
      report->count = pll_platform_read(PLL_COUNT) & PLL_COUNT_MASK;
      /* a window off by two loses lock, so a locked loop reads 31 to 33 */
      if (report->count + 1u < PLL_COUNT_TARGET || report->count > PLL_COUNT_TARGET + 1u)
        return PLL_ERROR_COUNT;
      return PLL_OK;
    }
  }

  return PLL_ERROR_TIMEOUT;
}

const char *pll_result_name(enum pll_result result)
{
  switch (result) {
  case PLL_OK:                    return "ok";
  case PLL_ERROR_DIVIDE_RANGE:    return "divide out of range";
  case PLL_ERROR_DIVIDE_READBACK: return "divide read back wrong";
  case PLL_ERROR_CTRL_READBACK:   return "ctrl read back wrong";
  case PLL_ERROR_SEARCH_FAILED:   return "no band reaches the target";
  case PLL_ERROR_NO_LOCK:         return "no lock in 32 windows";
  case PLL_ERROR_TIMEOUT:         return "poll limit reached";
  case PLL_ERROR_COUNT:           return "count off target in lock";
  }
  return "unknown result";
}
