// Progress lines of a pool of jobs: done, running, failed, skipped, of how many

use std::sync::atomic::{AtomicUsize, Ordering};

pub struct Progress {
    label: String,
    unit: &'static str,
    total: AtomicUsize,
    done: AtomicUsize,
    running: AtomicUsize,
    failed: AtomicUsize,
    skipped: AtomicUsize,
}

impl Progress {
    pub fn new(label: &str, unit: &'static str, total: usize) -> Progress {
        Progress {
            label: label.to_string(),
            unit,
            total: AtomicUsize::new(total),
            done: AtomicUsize::new(0),
            running: AtomicUsize::new(0),
            failed: AtomicUsize::new(0),
            skipped: AtomicUsize::new(0),
        }
    }

    /// Runs one job, counting it as running meanwhile, and prints a line when it ends.
    pub fn track<T, E>(&self, job: impl FnOnce() -> Result<T, E>) -> Result<T, E> {
        self.running.fetch_add(1, Ordering::Relaxed);
        let result = job();
        self.running.fetch_sub(1, Ordering::Relaxed);
        if result.is_err() {
            self.failed.fetch_add(1, Ordering::Relaxed);
        }
        let finished = self.done.fetch_add(1, Ordering::Relaxed) + 1;
        eprintln!("{}", self.line(finished));
        result
    }

    /// Counts `count` jobs more than the pool began with, such as a run again in another form.
    pub fn add(&self, count: usize) {
        self.total.fetch_add(count, Ordering::Relaxed);
    }

    /// Counts `count` jobs that will not run, because one before them failed, and prints a line.
    pub fn skip(&self, count: usize) {
        if count == 0 {
            return;
        }
        self.skipped.fetch_add(count, Ordering::Relaxed);
        let finished = self.done.fetch_add(count, Ordering::Relaxed) + count;
        eprintln!("{}", self.line(finished));
    }

    /// The progress line as it stands.
    pub fn summary(&self) -> String {
        self.line(self.done.load(Ordering::Relaxed))
    }

    fn line(&self, finished: usize) -> String {
        let skipped = self.skipped.load(Ordering::Relaxed);
        format!(
            "{}: {finished} done, {} running, {} failed, {}of {} {}",
            self.label,
            self.running.load(Ordering::Relaxed),
            self.failed.load(Ordering::Relaxed),
            if skipped > 0 { format!("{skipped} skipped, ") } else { String::new() },
            self.total.load(Ordering::Relaxed),
            self.unit
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn counts_done_and_failed() {
        let progress = Progress::new("test", "jobs", 3);
        assert_eq!(progress.track(|| Ok::<_, ()>(1)), Ok(1));
        assert!(progress.track(|| Err::<u8, _>("bad")).is_err());
        assert_eq!(progress.line(2), "test: 2 done, 0 running, 1 failed, of 3 jobs");
        progress.skip(1);
        assert_eq!(progress.line(3), "test: 3 done, 0 running, 1 failed, 1 skipped, of 3 jobs");
        progress.add(1);
        assert!(progress.track(|| Ok::<_, ()>(2)).is_ok());
        assert_eq!(progress.summary(), "test: 4 done, 0 running, 1 failed, 1 skipped, of 4 jobs");
    }
}
