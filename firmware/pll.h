/* Bring-up driver of the sampling-clock PLL */
#ifndef PLL_H
#define PLL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register offsets */
#define PLL_CTRL   0x00u
#define PLL_DIVIDE 0x04u
#define PLL_BAND   0x08u
#define PLL_STATUS 0x0Cu
#define PLL_COUNT  0x10u

/* CTRL */
#define PLL_CTRL_ENABLE          0x1u
#define PLL_CTRL_START           0x2u
#define PLL_CTRL_MANUAL          0x4u
#define PLL_CTRL_IRQ_ENABLE      0x8u
#define PLL_CTRL_BIAS_WAIT_SHIFT 8u
#define PLL_CTRL_BIAS_WAIT_MASK  (0xFFu << PLL_CTRL_BIAS_WAIT_SHIFT)
#define PLL_CTRL_BIAS_WAIT_RESET 50u
#define PLL_CTRL_RESET           (PLL_CTRL_BIAS_WAIT_RESET << PLL_CTRL_BIAS_WAIT_SHIFT)

/* DIVIDE */
#define PLL_DIVIDE_MASK  0x1Fu
#define PLL_DIVIDE_MIN   12u
#define PLL_DIVIDE_MAX   19u
#define PLL_DIVIDE_RESET 19u

/* BAND */
#define PLL_BAND_MANUAL_MASK      0x7u
#define PLL_BAND_CALIBRATED_SHIFT 8u
#define PLL_BAND_CALIBRATED_MASK  (0x7u << PLL_BAND_CALIBRATED_SHIFT)
/* The calibrated field leaves reset at 4, band search's first trial, not 0. */
#define PLL_BAND_RESET            0x404u

/* STATUS */
#define PLL_STATUS_LOCKED      0x1u
#define PLL_STATUS_DONE        0x2u
#define PLL_STATUS_FAILED      0x4u
#define PLL_STATUS_LOCK_LOST   0x8u
#define PLL_STATUS_STATE_SHIFT 4u
#define PLL_STATUS_STATE_MASK  (0x7u << PLL_STATUS_STATE_SHIFT)
#define PLL_STATUS_RESET       0x0u

enum pll_state {
  PLL_STATE_OFF       = 0,
  PLL_STATE_BIAS_WAIT = 1,
  PLL_STATE_SEARCH    = 2,
  PLL_STATE_ACQUIRE   = 3,
  PLL_STATE_LOCKED    = 4,
  PLL_STATE_FAILED    = 5
};

/* COUNT */
#define PLL_COUNT_MASK   0x3Fu
#define PLL_COUNT_RESET  0u
#define PLL_COUNT_TARGET 32u

/* The lock wait spans 256 polls of 16 reference cycles, 4096 cycles in all. That is
   more than twice the logic's slowest outcome, no lock after 32 acquire windows with
   the longest bias wait (about 1370 cycles), so the hardware reports its own failure
   well before the driver gives up. */
#define PLL_POLL_INTERVAL 16u
#define PLL_POLL_LIMIT    256u

enum pll_result {
  PLL_OK                    = 0,
  PLL_ERROR_DIVIDE_RANGE    = 1,
  PLL_ERROR_DIVIDE_READBACK = 2,
  PLL_ERROR_CTRL_READBACK   = 3,
  PLL_ERROR_SEARCH_FAILED   = 4,
  PLL_ERROR_NO_LOCK         = 5,
  PLL_ERROR_TIMEOUT         = 6,
  PLL_ERROR_COUNT           = 7
};

struct pll_report {
  uint32_t status;
  uint32_t state;
  uint32_t band;
  uint32_t count;
  uint32_t polls;
};

/* platform */
uint32_t pll_platform_read(uint32_t offset);
void pll_platform_write(uint32_t offset, uint32_t value);
void pll_platform_wait(uint32_t reference_cycles);

/* driver */
enum pll_result pll_bring_up(uint32_t divide, struct pll_report *report);
const char *pll_result_name(enum pll_result result);

#ifdef __cplusplus
}
#endif

#endif
