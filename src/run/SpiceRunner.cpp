// ----------------------------------------------------------------------------
// SpiceRunner.cpp
// Pool of ngspice workers with a result cache
// ----------------------------------------------------------------------------
#include "run/SpiceRunner.h"

#include <sched.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdio>
#include <exception>
#include <mutex>
#include <optional>
#include <set>
#include <thread>

#include "common/Error.h"
#include "common/TextFile.h"
#include "run/ChildProcess.h"
#include "run/IncludeScanner.h"
#include "run/NgspiceVersion.h"
#include "run/ResultCache.h"

namespace tavlo::run {

namespace {

namespace fs = std::filesystem;

bool isFileStem(const std::string& name) {
  return !name.empty() && name[0] != '.' && name.size() <= 200 &&
         name.find_first_not_of("ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz0123456789_.-") ==
             std::string::npos;
}

// A deck that failed outside the output: every point fails and the reason joins the errors
void failDeck(DeckResult& result, const std::string& reason) {
  result.failed = true;
  result.errors.push_back(reason);
  for (auto& [index, point] : result.points) {
    if (!point.failed) {
      point.failed = true;
      point.reason = "deck failed";
    }
  }
}

DeckOutcome notRun(const DeckJob& job, const std::string& reason) {
  DeckOutcome outcome;
  outcome.name = job.name;
  outcome.result = parseDeckOutput("", job.expectedPoints);
  failDeck(outcome.result, reason);
  return outcome;
}

// One line per finished deck
class Progress {
public:
  Progress(std::string stage, std::size_t total)
      : stage_(std::move(stage)), total_(total), start_(std::chrono::steady_clock::now()) {}

  void finished(bool fromCache) {
    std::lock_guard<std::mutex> lock(mutex_);
    ++done_;
    if (fromCache)
      ++cached_;
    const auto elapsed =
        std::chrono::duration_cast<std::chrono::seconds>(std::chrono::steady_clock::now() - start_).count();
    const auto line = "[" + stage_ + "] decks " + std::to_string(done_) + "/" + std::to_string(total_) +
                      " (cached " + std::to_string(cached_) + ") " + std::to_string(elapsed) + " s elapsed\n";
    std::fputs(line.c_str(), stderr);
    std::fflush(stderr);
  }

private:
  std::mutex mutex_;
  std::string stage_;
  std::size_t total_;
  std::size_t done_ = 0;
  std::size_t cached_ = 0;
  std::chrono::steady_clock::time_point start_;
};

DeckOutcome runDeck(const DeckJob& job, const fs::path& folder, const ResultCache& cache,
                    const std::optional<std::string>& version, const std::string& versionError) {
  if (!version)
    return notRun(job, versionError);

  // Cache key
  std::string key;
  try {
    const auto includedFiles = IncludeScanner::scanDeck(job.text, folder);
    key = ResultCache::key(job.text, SpiceRunner::spiceinitText(), *version, includedFiles);
  } catch (const Error& error) {
    return notRun(job, std::string("includes: ") + error.what());
  }

  DeckOutcome outcome;
  outcome.name = job.name;
  if (auto cached = cache.load(key)) {
    outcome.output = std::move(*cached);
    outcome.exitStatus = 0;
    outcome.fromCache = true;
    outcome.result = parseDeckOutput(outcome.output, job.expectedPoints);
    return outcome;
  }

  // ngspice -b NAME.sp in the worker's folder. Its standard output is line-buffered through stdbuf,
  // since a block-buffered stdout lets a stderr message land inside a result line.
  const auto deckFile = job.name + ".sp";
  writeTextFile(folder / deckFile, job.text);
  const auto process = runProcess({"stdbuf", "-oL", "ngspice", "-b", deckFile}, folder, folder / (job.name + ".out"));
  if (!process.started)
    return notRun(job, "ngspice cannot be executed: " + process.startError);
  outcome.output = process.output;
  outcome.exitStatus = process.exitStatus;
  outcome.peakMemoryKilobytes = process.peakMemoryKilobytes;
  outcome.seconds = process.seconds;
  outcome.result = parseDeckOutput(outcome.output, job.expectedPoints);
  if (process.signal != 0)
    failDeck(outcome.result, "ngspice ended by signal " + std::to_string(process.signal));
  else if (process.exitStatus != 0)
    failDeck(outcome.result, "ngspice exited with status " + std::to_string(process.exitStatus));
  else
    cache.store(key, outcome.output);
  return outcome;
}

}  // namespace

SpiceRunner::SpiceRunner(fs::path workFolder, fs::path cacheFolder, int workers)
    : workFolder_(std::move(workFolder)), cacheFolder_(std::move(cacheFolder)), workers_(workers) {
  if (workers_ <= 0)
    workers_ = usableCores();
}

int SpiceRunner::usableCores() {
  // The cores this process may run on, as taskset leaves them, and not every core of the machine
  cpu_set_t cores;
  CPU_ZERO(&cores);
  if (sched_getaffinity(0, sizeof cores, &cores) == 0 && CPU_COUNT(&cores) > 0)
    return CPU_COUNT(&cores);
  return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

std::string describeFailure(const DeckOutcome& outcome) {
  std::string text = "deck " + outcome.name + " failed";
  for (const auto& line : outcome.result.errors)
    text += "; " + line;
  return text;
}

std::filesystem::path SpiceRunner::includePath(const std::filesystem::path& file,
                                               const std::filesystem::path& workFolder) {
  return std::filesystem::relative(file, workFolder / "w0");
}

const std::string& SpiceRunner::spiceinitText() {
  static const std::string text = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";
  return text;
}

std::vector<DeckOutcome> SpiceRunner::run(const std::vector<DeckJob>& jobs, const std::string& stage) {
  // Names and counts
  std::set<std::string> names;
  for (const auto& job : jobs) {
    if (!isFileStem(job.name))
      throw Error("deck name is not a file stem: '" + job.name + "'");
    if (!names.insert(job.name).second)
      throw Error("deck name used twice: " + job.name);
    if (job.expectedPoints < 0)
      throw Error("negative expected point count in deck " + job.name);
  }
  std::vector<DeckOutcome> outcomes(jobs.size());
  if (jobs.empty())
    return outcomes;

  // Worker folders
  const int workerCount =
      static_cast<int>(std::min<std::size_t>(static_cast<std::size_t>(workers_), jobs.size()));
  std::vector<fs::path> folders;
  for (int worker = 0; worker < workerCount; ++worker) {
    folders.push_back(workFolder_ / ("w" + std::to_string(worker)));
    writeTextFile(folders.back() / ".spiceinit", spiceinitText());
  }

  // Without a version there is no cache key, so a missing ngspice fails every deck
  std::optional<std::string> version;
  std::string versionError;
  try {
    version = ngspiceVersion();
  } catch (const Error& error) {
    versionError = error.what();
  }

  // Pool
  const ResultCache cache(cacheFolder_);
  Progress progress(stage, jobs.size());
  std::atomic<std::size_t> next{0};
  std::atomic<bool> stop{false};
  std::mutex errorMutex;
  std::exception_ptr firstError;
  auto work = [&](int worker) {
    while (!stop) {
      const auto index = next++;
      if (index >= jobs.size())
        return;
      try {
        outcomes[index] = runDeck(jobs[index], folders[static_cast<std::size_t>(worker)], cache, version,
                                  versionError);
      } catch (...) {
        std::lock_guard<std::mutex> lock(errorMutex);
        if (!firstError)
          firstError = std::current_exception();
        stop = true;
        return;
      }
      progress.finished(outcomes[index].fromCache);
    }
  };
  std::vector<std::thread> threads;
  for (int worker = 0; worker < workerCount; ++worker)
    threads.emplace_back(work, worker);
  for (auto& thread : threads)
    thread.join();
  if (firstError)
    std::rethrow_exception(firstError);
  return outcomes;
}

}  // namespace tavlo::run
